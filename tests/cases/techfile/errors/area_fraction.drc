drc

 scalefactor 10

 width *li 170 "Local interconnect width < %d (li.1)"
 area allm1 83000.5 140 "Metal1 minimum area < %a (met1.6)"
 width allm1 140 "Metal1 width < %d (met1.1)"

end
