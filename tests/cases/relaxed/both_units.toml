[area]
margin_nm = 10
margin_nm2 = 10000
rules = ["met1.6"]
