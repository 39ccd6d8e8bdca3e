[enclosure]
margin_nm = 10
rules = ["via.5a"]
