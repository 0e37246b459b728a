* oscillator fixture
xdut vdda 0 vctrl vc band3 band2 band1 band0 outp outn vco
