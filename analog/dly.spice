* ============================================================================
* dly.spice    R-C timed 2.5 ns delay cell, starved from ibias
* ============================================================================

.subckt dly vdd vss in ibias out

* Each timing node is starved by a copy of ibias and tied by a resistor to the
* trip level, so it rests I*R off the trip and crosses it R*C*ln2 after its
* input switches, whatever the bias current. The two stages rest on opposite
* sides of the trip, so their resistor currents cancel in the replica and every
* output edge takes one rising and one falling crossing, which keeps the rise
* and fall delays equal.

* ----------------------------------------------------------------------------
* Pmos bias
* ----------------------------------------------------------------------------
XMB1   pbias    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.12   as=0.12   pd=1.42   ps=1.42    $ nmos mirror unit, 1.2 uA at tt
XMB2   pbias    pbias    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.12   as=0.12   pd=1.42   ps=1.42    $ pmos mirror unit

* ----------------------------------------------------------------------------
* Trip replica
* ----------------------------------------------------------------------------
XMRP   trip     trip     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.1   l=8     ad=0.61   as=0.61   pd=4.78   ps=4.78    $ 1.1 uA at long L, width matched to the sense trip
XMRN   trip     trip     vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=8     ad=0.12   as=0.12   pd=1.42   ps=1.42
XMCT   vss      trip     vss      vss  sky130_fd_pr__nfet_01v8      w=9     l=9     ad=2.61   as=2.61   pd=18.58  ps=18.58   $ 0.57 pF holds the trip level between the stages' edges

* ----------------------------------------------------------------------------
* First timing stage
* ----------------------------------------------------------------------------
XMU1A  up1      pbias    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.12   as=0.12   pd=1.42   ps=1.42    $ three units, 3.5 uA at tt
XMU1B  up1      pbias    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.12   as=0.12   pd=1.42   ps=1.42
XMU1C  up1      pbias    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.12   as=0.12   pd=1.42   ps=1.42
XMP1   timing1  in       up1      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42    $ small switch nodes dump little charge into timing1
XMN1   timing1  in       down1    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMD1A  down1    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.12   as=0.12   pd=1.42   ps=1.42    $ three units, as the pmos side
XMD1B  down1    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.12   as=0.12   pd=1.42   ps=1.42
XMD1C  down1    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.12   as=0.12   pd=1.42   ps=1.42
XR1    timing1  trip     vss           sky130_fd_pr__res_high_po    w=0.35  l=100                                               $ 100 kohm, timing1 rests 0.35 V off the trip at tt
XC1    vss      timing1  vss      vss  sky130_fd_pr__pfet_01v8      w=1.08  l=1.08  ad=0.31   as=0.31   pd=2.74   ps=2.74    $ n-well on vss, accumulation C flat over the swing
XMS1P  sense1   timing1  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.5   ad=0.24   as=0.24   pd=2.26   ps=2.26    $ low Vt keeps the trip fast at ss and -40 C
XMS1N  sense1   timing1  vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   ad=0.12   as=0.12   pd=1.42   ps=1.42
XMR1P  mid      sense1   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42    $ minimum load on sense1
XMR1N  mid      sense1   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Second timing stage
* ----------------------------------------------------------------------------
XMU2A  up2      pbias    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.12   as=0.12   pd=1.42   ps=1.42
XMU2B  up2      pbias    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.12   as=0.12   pd=1.42   ps=1.42
XMU2C  up2      pbias    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.12   as=0.12   pd=1.42   ps=1.42
XMP2   timing2  mid      up2      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMN2   timing2  mid      down2    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMD2A  down2    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.12   as=0.12   pd=1.42   ps=1.42
XMD2B  down2    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.12   as=0.12   pd=1.42   ps=1.42
XMD2C  down2    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.12   as=0.12   pd=1.42   ps=1.42
XR2    timing2  trip     vss           sky130_fd_pr__res_high_po    w=0.35  l=100
XC2    vss      timing2  vss      vss  sky130_fd_pr__pfet_01v8      w=1.08  l=1.08  ad=0.31   as=0.31   pd=2.74   ps=2.74
XMS2P  sense2   timing2  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.5   ad=0.24   as=0.24   pd=2.26   ps=2.26
XMS2N  sense2   timing2  vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   ad=0.12   as=0.12   pd=1.42   ps=1.42
XMR2P  buf1     sense2   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMR2N  buf1     sense2   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
XMO1P  buf2     buf1     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMO1N  buf2     buf1     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMO2P  out      buf2     vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMO2N  out      buf2     vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

.ends dly
