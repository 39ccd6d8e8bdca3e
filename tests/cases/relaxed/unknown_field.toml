[spacing]
margin = 25
rules = ["met1.2"]
