drc

 scalefactor 10

 width *li 170 "Local interconnect width < %d (li.1)"
 surround mcon/m1 *met1 30 absence_illegal \
	Metal1 overlap of local interconnect contact (met1.4)
 width allm1 140 "Metal1 width < %d (met1.1)"

end
