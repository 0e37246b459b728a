pfd case deck
Vdd  vdd 0 1.8
Xdut vdd 0 ref fb up upb dn dnb pfd
.end
