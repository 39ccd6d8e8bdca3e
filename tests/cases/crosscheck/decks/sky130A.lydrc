<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>cross-check case deck</description>
 <interpreter>dsl</interpreter>
 <text># gate and contact checks
gate = diff &amp; poly
mcon.space(0.19, euclidian).output("ct.2", "ct.2 : spacing of mcon : 0.19um")
# mcon.space(0.2, euclidian).output("ct.2", "ct.2 : a commented check is not read : 0.2um")
m1.with_area(0..0.083).output("m1.6", "m1.6 : area of m1 : 0.083um²")
licon.separation(gate.not(areaid_sc), 0.055, euclidian).output("licon.11", "licon.11 : licon to gate : 0.055um")
licon.separation(gate.and(areaid_sc), 0.05, euclidian).output("licon.11a", "licon.11a : licon to gate in areaid.sc : 0.05um")
diff.not(areaid_sc).edges.with_length(0, 0.42).output("difftap.2", "difftap.2 : gate width outside areaid.sc : 0.42um")
diff.and(areaid_sc).edges.with_length(0, 0.36).output("difftap.2", "difftap.2 : gate width inside areaid.sc : 0.36um")
poly.enclosing(gate, 0.13, projection).polygons.without_area(0).output("poly.8", "poly.8 : gate endcap")
via.isolated(0.17, euclidian).output("via.2", "via.2 : spacing of via : 0.17um")
m1.enclosing(via.not_interacting(via.edges.without_length(0.15)), 0.055, euclidian).output("via.4a", "via.4a : m1 enclosure of via : 0.055um")
via.and(areaid_mt).output("via.1b", "via.1b : via width in areaid.mt : 0.15um or 0.23um")
mcon.not(li).output("ct.4", "ct.4 : mcon must be covered by li")
</text>
</klayout-macro>
