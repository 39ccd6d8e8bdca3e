[spacing]
margin_nm = 26
rules = ["met1.2"]
