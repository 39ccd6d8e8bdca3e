# each value sits on its limit and must pass
[spacing]
margin_nm = 25
rules = ["met1.2"]

[enclosure]
margin_nm = 5
rules = ["poly.8:*poly:allfetsstd,allfetsspecial", "via.5a", "via.5a - via.4a"]

[area]
margin_nm2 = 1000
rules = ["li.6"]

[fixed]
margin_nm = 0
rules = ["mcon.1", "licon.11", "diff/tap.2", "poly.1a", "via.1a + 2 * via.4a"]
