[area]
margin_nm2 = 10000
rules = ["met1.6", "met1.1"]
