[cut_size]
margin_nm = 5
rules = ["via.1a + 2 * via.4a"]
