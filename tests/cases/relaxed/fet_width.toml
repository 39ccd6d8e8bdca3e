[device]
margin_nm = 5
rules = ["diff/tap.2"]
