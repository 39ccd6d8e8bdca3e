[spacing]
margin_nm = -5
rules = ["met1.2"]
