* ring without its inner nodes
.subckt vco vdd vss vctrl vc band3 band2 band1 band0 outp outn
r1 outp outn 1k
.ends vco
