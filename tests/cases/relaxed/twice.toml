[area]
margin_nm2 = 10000
rules = ["li.6"]

[pads]
margin_nm2 = 5000
rules = ["li.6:allli,*obsli"]
