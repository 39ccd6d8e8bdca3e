drc

 scalefactor 10

 rect_only allfets "No bends in transistors (poly.11)
 width *li 170 "Local interconnect width < %d (li.1)"
 rect_only allpoly "Poly must be rectangular (poly.x)

 width allm1 140 "Metal1 width < %d (met1.1)"

end
