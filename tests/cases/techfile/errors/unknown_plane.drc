drc

 scalefactor 10

 width *li 170 "Local interconnect width < %d (li.1)"
 width mcon/m9 170 "mcon.width < %d (mcon.1)"
 width allm1 140 "Metal1 width < %d (met1.1)"

end
