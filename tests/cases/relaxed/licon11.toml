[device]
margin_nm = 5
rules = ["licon.11"]
