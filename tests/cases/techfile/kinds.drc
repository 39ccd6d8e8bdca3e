drc

 style drc variants (fast),(full)
 scalefactor 10
 cifstyle drc

 variants (fast),(full)

 width allpoly 150 "poly width < %d (poly.1a)"
 spacing *li *li 170 touching_ok "Local interconnect spacing < %d (li.3)"
 spacing allpoly alldiff \
	75 corner_ok allfets \
	"poly spacing to Diffusion < %d (poly.4)"
 surround mcon/m1 *met1 30 absence_illegal \
	"Metal1 overlap of local interconnect contact < %d (met1.4)"
 overhang *ndiff nfet,scnfet 250 "N-Diffusion overhang of nFET < %d (poly.7)"
 area allm1 83000 140 "Metal1 minimum area < %a (met1.6)"

 edge4way *poly allfetsstd 420 allfets 0 0 \
	"Transistor width < %d (diff/tap.2)"
 edge4way *poly allfetsspecial 360 allfets 0 0 \
	"Transistor in standard cell width < %d (diff/tap.2)"
 edge4way *psd *ndiff 300 ~(nfet,scnfet)/a *psd 300 \
	"Butting P-tap spacing to NMOS gate < %d (poly.6)"
 edge4way (*ndiff)/a ~(*ndiff,*psd)/a 125 ~(*psd)/a (*psd)/a 125 \
	"N-Diffusion to P-tap spacing < %d across butted junction (psd.5a)"

 spacing ndc,pdc nfet,pfet 55 touching_illegal "Diffusion contact to gate < %d (licon.11)"
 spacing ndc,pdc scnfet,scpfet 50 touching_illegal \
	"Diffusion contact to standard cell gate < %d (licon.11)"

 width mcon/m1 170 "mcon.width < %d (mcon.1)"
 spacing mcon/m1 mcon/m1 190 touching_ok "mcon.spacing < %d (mcon.2)"

 width v1/m1 260 "Via1 width < %d (via.1a + 2 * via.4a)"
 spacing v1 v1 60 touching_ok "Via1 spacing < %d (via.2 - 2 * via.4a)"
 surround v1/m1 *m1 30 directional \
	"Metal1 overlap of Via1 < %d in one direction (via.5a - via.4a)"
 surround v2/m3 *m3 25 absence_illegal "Metal3 overlap of via2 < %d (met3.4)"

 widespacing allm1 3005 allm1 280 touching_ok "Metal1 > 3um spacing to unrelated m1 < %d (met1.3b)"
 rect_only allfets "No bends in transistors (poly.11)"
 angles allm1 45 "Only 45 and 90 degree angles permitted on metal1 (x.3a)"
 exact_overlap mcon/li
 extend *psd *ndiff 290 "Butting tap length < %d (diff/tap.4)"
 cifmaxwidth tap_missing 0 bend_illegal "All taps must be contacted (licon.16)"

end
