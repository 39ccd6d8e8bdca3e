drc

 scalefactor 10

 area *li 56101 170 "Local interconnect minimum area < %a (li.6)"

end
