[cut_size]
margin_nm = 5
rules = ["mcon.1"]
