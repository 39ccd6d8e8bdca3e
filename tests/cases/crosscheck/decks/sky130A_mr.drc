# contact checks
mcon.space(0.19, euclidian).output("ct.2", "ct.2 : spacing of mcon : 0.19um")
m1.enclosing(mcon, 0.03, euclidian).output("791_m1.4", "791_m1.4 : m1 enclosure of mcon : 0.03um")
mcon.not(m1).output("m1.4", "m1.4 : mcon can't lie outside m1")
diff.inside(areaid_ce).width(0.14, euclidian).output("difftap.2", "difftap.2 : diff width inside areaid:ce : 0.14um")
