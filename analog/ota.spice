* ============================================================================
* ota.spice    Folded-cascode OTA for the coarse integrator
* ============================================================================
*
* Budget: 60 dB from 0.5 to 1.3 V at every corner and crossing (VDD down to
* 1.71 V), input noise under 10 nV/rtHz at 1 MHz, settled within phi2.
* Every bias is a current from the bias line times a res_high_po of the same
* kind as the sinks' degeneration, plus the Vgs of a replica device, so the
* headroom of each stack follows the corner's current and Vdsat together.
* The folding sinks' gate comes from a degenerated replica at 1/30.7, and the
* cascode gates from replicas over scaled resistors: the nmos cascode source
* rests about I*R + Vdsat above the sink's source, and the mirror's drain the
* same below VDD. At 125 C and low R the bias current is 1.6 times that at tt,
* and the stacks take 1.6 times the voltage; the output still spans 0.48 to
* 1.31 V at 60 dB at ff, 125 C and 1.71 V.

.subckt ota vdd vss inp inn ibias out

* ----------------------------------------------------------------------------
* Bias from the shared ibias line
* ----------------------------------------------------------------------------
* The ibias line is shared with the delay cells, which kick it each cycle; the
* taps are small (w=1 l=2), so little of a kick reaches pb, and the tail's
* large gate makes pb slow.
XMB1  pb    ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1      l=2          ad=0.29    as=0.29    pd=2.58    ps=2.58                            $ a quarter of the bias diode, 2.7 uA
XMB2  pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=6      l=2          ad=1.74    as=1.74    pd=12.58   ps=12.58                           $ tail reference, the tail's length
XMB3  vsn   pb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=6.6    l=2          ad=1.914   as=1.914   pd=13.78   ps=13.78                           $ 2.9 uA into the sink replica
XMB4  vsn   vsn   vsr   vss  sky130_fd_pr__nfet_01v8     w=6.52   l=0.5        ad=1.891   as=1.891   pd=13.62   ps=13.62                           $ sink replica, 1/30.7 of a sink
XRB4  vsr   vss   vss        sky130_fd_pr__res_high_po   w=0.35 l=38.4                                                                    $ 30.7 x a sink's resistor
XMB5  vbn   pb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=8.2    l=2          ad=2.378   as=2.378   pd=16.98   ps=16.98                           $ 3.5 uA into the nmos cascode replica
XMB6  vbn   vbn   vnr   vss  sky130_fd_pr__nfet_01v8     w=6.7    l=0.75       ad=1.943   as=1.943   pd=13.98   ps=13.98                           $ twice a cascode's density: adds a Vdsat
XRB6  vnr   vss   vss        sky130_fd_pr__res_high_po   w=0.35 l=50                                                                      $ 0.18 V at tt: sink I*R plus its Vdsat
XMB7  vbp   ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1      l=2          ad=0.29    as=0.29    pd=2.58    ps=2.58                            $ 2.8 uA into the pmos cascode replica
XMB8  vbp   vbp   vpr   vdd  sky130_fd_pr__pfet_01v8_lvt w=11.8   l=1          ad=3.422   as=3.422   pd=24.18   ps=24.18                           $ 1.8 times a cascode's density
XRB8  vdd   vpr   vss        sky130_fd_pr__res_high_po   w=0.35 l=45                                                                      $ mirror Vsd 0.16 V at tt, 0.13 V at ss and -40 C

* ----------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------
XM0   tail  pb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=396    l=2    nf=66 ad=57.42   as=59.16   pd=415.1   ps=427.7                           $ 66 x the reference, 176 uA at tt
XM1   fl    inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=280    l=1    nf=32 ad=40.6    as=43.14   pd=289.3   ps=307.4                           $ gm 1.14 mS for the white noise, area for flicker
XM2   fr    inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=280    l=1    nf=32 ad=40.6    as=43.14   pd=289.3   ps=307.4                           $ body on the tail: no back-gate Vt at ss and -40 C

* ----------------------------------------------------------------------------
* Folding current sinks
* ----------------------------------------------------------------------------
XM3   fl    vsn   sl    vss  sky130_fd_pr__nfet_01v8     w=200    l=0.5  nf=8  ad=29      as=36.25   pd=202.3   ps=252.9                           $ 104 uA; wide for a 63 mV Vdsat
XM4   fr    vsn   sr    vss  sky130_fd_pr__nfet_01v8     w=200    l=0.5  nf=8  ad=29      as=36.25   pd=202.3   ps=252.9                           $ 104 uA; wide for a 63 mV Vdsat
XR3   sl    vss   vss        sky130_fd_pr__res_high_po   w=2.85 l=7.45                                                                    $ 1 kohm, gm*R = 2.1: the sinks' noise and mismatch reach fl 3 times weaker
XR4   sr    vss   vss        sky130_fd_pr__res_high_po   w=2.85 l=7.45                                                                    $ 1 kohm

* ----------------------------------------------------------------------------
* Cascodes and mirror
* ----------------------------------------------------------------------------
XM5   nl    vbn   fl    vss  sky130_fd_pr__nfet_01v8     w=68     l=0.75 nf=4  ad=9.86    as=14.79   pd=69.16   ps=103.7                           $ 16 uA a side; a small current keeps the gain high
XM6   out   vbn   fr    vss  sky130_fd_pr__nfet_01v8     w=68     l=0.75 nf=4  ad=9.86    as=14.79   pd=69.16   ps=103.7                           $ 16 uA a side
XM7   ml    nl    vdd   vdd  sky130_fd_pr__pfet_01v8     w=48     l=0.5  nf=4  ad=6.96    as=10.44   pd=49.16   ps=73.74                           $ regular Vt: lvt left its cascodes no room at ff and 125 C
XM8   mr    nl    vdd   vdd  sky130_fd_pr__pfet_01v8     w=48     l=0.5  nf=4  ad=6.96    as=10.44   pd=49.16   ps=73.74                           $ regular Vt
XM9   nl    vbp   ml    vdd  sky130_fd_pr__pfet_01v8_lvt w=120    l=1    nf=4  ad=17.4    as=26.1    pd=121.2   ps=181.7                           $ lvt: lowest gate for the 1.3 V top at 1.71 V
XM10  out   vbp   mr    vdd  sky130_fd_pr__pfet_01v8_lvt w=120    l=1    nf=4  ad=17.4    as=26.1    pd=121.2   ps=181.7                           $ lvt

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* In the integrator the OTA sees nearly unity feedback, and the folding node's
* pole rings with 2 pF; 3.5 pF damps it, leaving at most 1.8% of a 7 Cs step
* 9 ns after the dump at every corner and crossing.
XCC   out   vss   sky130_fd_pr__cap_mim_m3_1 w=42 l=42

.ends ota
