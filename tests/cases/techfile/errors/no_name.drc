drc

 scalefactor 10

 width *li 170 "Local interconnect width < %d (li.1)"
 spacing *li *li 170 touching_ok "Local interconnect spacing < %d"
 width allm1 140 "Metal1 width < %d (met1.1)"

end
