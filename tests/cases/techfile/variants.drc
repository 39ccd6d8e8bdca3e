drc

 style drc variants (fast),(full),(routing)
 scalefactor 10

 width *li 170 "Local interconnect width < %d (li.1)"

 variants (fast)
 width allm1 140 "Metal1 width < %d (met1.1)"

 variants (fast),(full)
 width *m2 140 "Metal2 width < %d (met2.1)"

 variants (full)
 width *m3 300 "Metal3 width < %d (met3.1)"

 variants (routing)
 width *m4 300 "Metal4 width < %d (met4.1)"

 variants *
 width *m5 1600 "Metal5 width < %d (met5.1)"

end
