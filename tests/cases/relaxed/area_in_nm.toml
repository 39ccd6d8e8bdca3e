[width]
margin_nm = 10
rules = ["met1.1", "met1.6"]
