[area]
margin_nm2 = 1001
rules = ["met1.6"]
