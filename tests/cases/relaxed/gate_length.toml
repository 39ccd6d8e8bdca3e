[device]
margin_nm = 5
rules = ["poly.1a"]
