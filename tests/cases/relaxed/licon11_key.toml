[device]
margin_nm = 5
rules = ["licon.11:ndc,pdc:scnfet,scpfet,scpfethvt"]
