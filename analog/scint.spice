* ============================================================================
* scint.spice    Adaptively tuned switched-capacitor coarse integrator
* ============================================================================

.subckt scint vdd vss ref up dn vin vref ibias preset vc_int perr

* two-phase clock
XCLK  vdd vss ref ph1 ph1b ph2 ph2b clkgen

* width delays, taps after one, two and four cells
XDL1  vdd vss xo  ibias d1  dly
XDL2  vdd vss d1  ibias d2  dly
XDL3  vdd vss d2  ibias d2x dly
XDL4  vdd vss d2x ibias d3  dly

* sampling network and decisions
XSW   vdd vss ph1 ph2 up dn xo d1 d2 d3 vin vref vg perr scsw

* integrator
XOTA  vdd vss vref vg ibias vc_int ota
XC3   vg    vc_int sky130_fd_pr__cap_mim_m3_1 w=237 l=237   $ 112 pF for a coarse margin of 3.5 at ss, bottom plate on the output

* preset switch across C3
XMPI  presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMNI  presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP  vc_int  preset  vg vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMPP  vc_int  presetb vg vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

* wire loads
CW1   xo    vss 10f   $ wire
CW2   vc_int vss 20f  $ wire

.ends scint
