[spacing]
margin_nm = 25
rules = ["met1.2", "met1.99"]
