drc

 scalefactor 10

 width *li 170 "Local interconnect width < %d (li.1)"
 variants (fast)
 width *li "Local interconnect width < %d (li.1)" 170
 variants (full)
 width allm1 140 "Metal1 width < %d (met1.1)"

end
