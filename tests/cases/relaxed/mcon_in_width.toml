[width]
margin_nm = 10
rules = ["met1.1", "mcon.1:mcon/m1"]
