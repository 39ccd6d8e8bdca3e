drc

 scalefactor 10

 width *li 170 "Local interconnect width < %d (li.1)"
 spacing allpoly alldiff 75 corner_ok "poly spacing to Diffusion < %d (poly.4)"
 width allm1 140 "Metal1 width < %d (met1.1)"

end
