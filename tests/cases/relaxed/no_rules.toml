[spacing]
margin_nm = 25
