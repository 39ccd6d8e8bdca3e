drc

 scalefactor 10

 width *li 170 "Local interconnect width < %d (li.1)"
 spacing *li *li 172 touching_ok "Local interconnect spacing < %d (li.3)"
 width allm1 140 "Metal1 width < %d (met1.1)"

end
