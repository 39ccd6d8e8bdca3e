[grid_spacing]
mcon = "mcon.2"
via1 = "via.2"

[rules."mcon.2:mcon/m1:mcon/m1,obsmcon/m1"]
checks = [
  { deck = "sky130A.lydrc", output = "ct.2" },
  { deck = "sky130A_mr.drc", output = "ct.2" },
]

[rules."met1.4:mcon/m1:*met1"]
checks = [{ deck = "sky130A_mr.drc", output = "791_m1.4" }]

[rules."met1.6:allm1,*obsm1"]
checks = [{ deck = "sky130A.lydrc", output = "m1.6" }]

[rules."licon.11:ndc,pdc:nfet,pfet"]
checks = [{ deck = "sky130A.lydrc", output = "licon.11" }]

[rules."licon.11:ndc,pdc:scnfet,scpfet"]
checks = [{ deck = "sky130A.lydrc", output = "licon.11a" }]

[rules."licon.11:ndc,pdc:npd,npass,ppu"]
not_compared = "SRAM gate"

[rules."diff/tap.2:*poly:allfetsstd"]
checks = [{ deck = "sky130A.lydrc", output = "difftap.2", description = "outside areaid.sc" }]

[rules."diff/tap.2:*poly:allfetsspecial"]
checks = [{ deck = "sky130A.lydrc", output = "difftap.2", description = "inside areaid.sc" }]

[rules."poly.8:*poly:allfetsstd,allfetsspecial"]
checks = [{ deck = "sky130A.lydrc", output = "poly.8" }]

[rules."poly.8:*poly:allfetscore"]
not_compared = "SRAM core transistor"

[rules."via.2 - 2 * via.4a:v1:v1"]
checks = [{ deck = "sky130A.lydrc", expression = "via.2 - 2 * via.4a" }]

[rules."via.2:v1:v1"]
checks = [{ deck = "sky130A.lydrc", output = "via.2" }]
