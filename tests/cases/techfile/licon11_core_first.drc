drc

 style drc variants (fast),(full)
 scalefactor 10

 width allpoly 150 "poly width < %d (poly.1a)"
 edge4way *poly allfetsstd 420 allfets 0 0 "Transistor width < %d (diff/tap.2)"
 edge4way *poly allfetsspecial 360 allfets 0 0 "Transistor in standard cell width < %d (diff/tap.2)"

 spacing ndc,pdc npd 40 touching_illegal "Diffusion contact to SRAM gate < %d (licon.11)"
 spacing ndc,pdc scnfet,scpfet 50 touching_illegal "Diffusion contact to standard cell gate < %d (licon.11)"
 spacing ndc,pdc nfet,pfet 55 touching_illegal "Diffusion contact to gate < %d (licon.11)"

end
