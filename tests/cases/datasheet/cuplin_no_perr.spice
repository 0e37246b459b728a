.subckt cuplin vdd vss ref en cpen preset nsel2 nsel1 nsel0 band3 band2 band1 band0
+ clk_out vc_lo vc_hi fb_out
.ends cuplin
