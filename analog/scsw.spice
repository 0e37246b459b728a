* ============================================================================
* scsw.spice    Adaptive sampling capacitors, width detectors, decisions
* ============================================================================

.subckt scsw vdd vss ph1 ph2 up dn xo d1 d2 d3 vin vref vg perr

* local clock complements
XMPC1 ph1b  ph1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNC1 ph1b  ph1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPC2 ph2b  ph2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNC2 ph2b  ph2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58

* late copies of the phases for the driven plate
XMPL1 l1    ph1b  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNL1 l1    ph1b  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPL1B l1b   l1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNL1B l1b   l1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPL2 l2    ph2b  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNL2 l2    ph2b  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPL2B l2b   l2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNL2B l2b   l2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58

* phase-error xor
XMPU  upb   up    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNU  upb   up    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPD  dnb   dn    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMND  dnb   dn    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPX1 px    up    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPX2 px    dnb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPX3 xnor  upb   px    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPX4 xnor  dn    px    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNX1 xnor  up    nx1   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNX2 nx1   dnb   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNX3 xnor  upb   nx2   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNX4 nx2   dn    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPX  xp    xnor  vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNX  xp    xnor  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58

* delay line input, cut once the second tap rises
* A long pulse sent down the line whole leaves a gap that the cells swallow, and
* the next pulse then raises no tap edge. The line gets a pulse cut when the
* second tap rises and held off until the phase-error pulse ends.
XMPKA kn    xp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPKB kn    d2    pk    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPKC pk    ks    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNKA kn    xp    nk    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNKB nk    d2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                           $ small load on the tap
XMNKC nk    ks    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPKS ks    kn    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNKS ks    kn    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPXA xq    ks    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58                           $ series pair as strong as the former inverter
XMPXB xo    xnor  xq    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58                           $ switching input next to the output
XMNXA xo    xnor  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNXB xo    ks    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58

* latch clear after phi2 falls
XMPK1 k1    ph2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNK1 k1    ph2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPK2 k2    k1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNK2 k2    k1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPK3 k3    k2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNK3 k3    k2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPK4 k4    k3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5        ad=0.29   as=0.29   pd=2.58   ps=2.58                           $ long L sets the clear width
XMNK4 k4    k3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPK5 k5    k4    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5        ad=0.29   as=0.29   pd=2.58   ps=2.58                           $ long L sets the clear width
XMNK5 k5    k4    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPK6 k6    k5    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5        ad=0.29   as=0.29   pd=2.58   ps=2.58                           $ long L sets the clear width
XMNK6 k6    k5    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPAK clrb  k3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBK clrb  k6    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAK clrb  k3    xK    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBK xK    k6    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58

* width detector 1, set as its tap rises
* A tap delays both edges, so a long pulse still holds it high when the next
* cycle's pulse starts. Each set is gated to a short window after its tap rises,
* so a level left over from the previous pulse sets nothing.
XMPWA1 wa1   d1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.12   as=0.12   pd=1.42   ps=1.42                           $ minimum load on the tap
XMNWA1 wa1   d1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.12   as=0.12   pd=1.42   ps=1.42
XMPWB1 wb1   wa1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58                           $ long L sets the window
XMNWB1 wb1   wa1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPWC1 wn1   wb1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58                           $ long L sets the window
XMNWC1 wn1   wb1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPAS1 sb1   xp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBS1 sb1   d1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPCS1 sb1   wn1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAS1 sb1   xp    xS1   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15       ad=0.435  as=0.435  pd=3.58   ps=3.58                           $ three in series
XMNBS1 xS1   d1    yS1   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15       ad=0.435  as=0.435  pd=3.58   ps=3.58
XMNCS1 yS1   wn1   vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15       ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPAQ1 q1    sb1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBQ1 q1    qb1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAQ1 q1    sb1   xQ1   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBQ1 xQ1   qb1   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPAR1 qb1   clrb  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBR1 qb1   q1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAR1 qb1   clrb  xR1   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBR1 xR1   q1    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58

* decision register 1, loads at phi2 fall
XMTNM1 q1    ph2   m1    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                          $ low Vt for mid-rail on-resistance
XMTPM1 q1    ph2b  m1    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPM1 mb1   m1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNM1 mb1   m1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPMF1 mf1   mb1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.3        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNMF1 mf1   mb1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNMF1 mf1   ph2b  m1    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                         $ low Vt for mid-rail on-resistance
XMTPMF1 mf1   ph2   m1    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNS1 mb1   ph2b  s1    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                          $ low Vt for mid-rail on-resistance
XMTPS1 mb1   ph2   s1    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPE1 en1   s1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNE1 en1   s1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPSF1 sf1   en1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.3        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNSF1 sf1   en1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNSF1 sf1   ph2   s1    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                         $ low Vt for mid-rail on-resistance
XMTPSF1 sf1   ph2b  s1    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58

* phase-error flag, decision 1 retimed at phi2 rise
* The flag reloads as phi2 rises, after the reference falls, so it holds still
* across the rising edge at which the logic registers it and en1 reloads.
XMPFI fi    en1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                           $ minimum input keeps the load on en1
XMNFI fi    en1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNFM fi    ph2b  fm    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTPFM fi    ph2   fm    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPFM fmb   fm    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNFM fmb   fm    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPFMF fmf   fmb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.3        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNFMF fmf   fmb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNFK fmf   ph2   fm    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTPFK fmf   ph2b  fm    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNFS fmb   ph2   fs    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTPFS fmb   ph2b  fs    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPFS fsb   fs    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNFS fsb   fs    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPFSF fsf   fsb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.3        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNFSF fsf   fsb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNFL fsf   ph2b  fs    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTPFL fsf   ph2   fs    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPFO perr  fsb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58                           $ drives about 50 fF of route and logic input
XMNFO perr  fsb   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58

* gated phases 1, early and late
XMPAG11 g1b1  ph1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBG11 g1b1  en1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAG11 g1b1  ph1   xG11  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBG11 xG11  en1   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPG11 g11   g1b1  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNG11 g11   g1b1  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPH11 h1b1  g11   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNH11 h1b1  g11   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPJ11 h11   h1b1  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNJ11 h11   h1b1  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPAG21 g2b1  ph2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBG21 g2b1  en1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAG21 g2b1  ph2   xG21  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBG21 xG21  en1   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPG21 g21   g2b1  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNG21 g21   g2b1  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPH21 h2b1  g21   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNH21 h2b1  g21   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPJ21 h21   h2b1  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNJ21 h21   h2b1  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58

* width detector 2, set as its tap rises
XMPWA2 wa2   d2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.12   as=0.12   pd=1.42   ps=1.42                           $ minimum load on the tap
XMNWA2 wa2   d2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.12   as=0.12   pd=1.42   ps=1.42
XMPWB2 wb2   wa2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58                           $ long L sets the window
XMNWB2 wb2   wa2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPWC2 wn2   wb2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58                           $ long L sets the window
XMNWC2 wn2   wb2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPAS2 sb2   xp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBS2 sb2   d2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPCS2 sb2   wn2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAS2 sb2   xp    xS2   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15       ad=0.435  as=0.435  pd=3.58   ps=3.58                           $ three in series
XMNBS2 xS2   d2    yS2   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15       ad=0.435  as=0.435  pd=3.58   ps=3.58
XMNCS2 yS2   wn2   vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15       ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPAQ2 q2    sb2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBQ2 q2    qb2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAQ2 q2    sb2   xQ2   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBQ2 xQ2   qb2   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPAR2 qb2   clrb  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBR2 qb2   q2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAR2 qb2   clrb  xR2   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBR2 xR2   q2    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58

* decision register 2, loads at phi2 fall
XMTNM2 q2    ph2   m2    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                          $ low Vt for mid-rail on-resistance
XMTPM2 q2    ph2b  m2    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPM2 mb2   m2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNM2 mb2   m2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPMF2 mf2   mb2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.3        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNMF2 mf2   mb2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNMF2 mf2   ph2b  m2    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                         $ low Vt for mid-rail on-resistance
XMTPMF2 mf2   ph2   m2    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNS2 mb2   ph2b  s2    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                          $ low Vt for mid-rail on-resistance
XMTPS2 mb2   ph2   s2    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPE2 en2   s2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNE2 en2   s2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPSF2 sf2   en2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.3        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNSF2 sf2   en2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNSF2 sf2   ph2   s2    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                         $ low Vt for mid-rail on-resistance
XMTPSF2 sf2   ph2b  s2    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58

* gated phases 2, early and late
XMPAG12 g1b2  ph1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBG12 g1b2  en2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAG12 g1b2  ph1   xG12  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBG12 xG12  en2   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPG12 g12   g1b2  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNG12 g12   g1b2  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPH12 h1b2  g12   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNH12 h1b2  g12   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPJ12 h12   h1b2  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNJ12 h12   h1b2  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPAG22 g2b2  ph2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBG22 g2b2  en2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAG22 g2b2  ph2   xG22  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBG22 xG22  en2   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPG22 g22   g2b2  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNG22 g22   g2b2  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPH22 h2b2  g22   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNH22 h2b2  g22   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPJ22 h22   h2b2  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNJ22 h22   h2b2  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58

* width detector 3, set as its tap rises
XMPWA3 wa3   d3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.12   as=0.12   pd=1.42   ps=1.42                           $ minimum load on the tap
XMNWA3 wa3   d3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.12   as=0.12   pd=1.42   ps=1.42
XMPWB3 wb3   wa3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58                           $ long L sets the window
XMNWB3 wb3   wa3   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPWC3 wn3   wb3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58                           $ long L sets the window
XMNWC3 wn3   wb3   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPAS3 sb3   xp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBS3 sb3   d3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPCS3 sb3   wn3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAS3 sb3   xp    xS3   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15       ad=0.435  as=0.435  pd=3.58   ps=3.58                           $ three in series
XMNBS3 xS3   d3    yS3   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15       ad=0.435  as=0.435  pd=3.58   ps=3.58
XMNCS3 yS3   wn3   vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15       ad=0.435  as=0.435  pd=3.58   ps=3.58
XMPAQ3 q3    sb3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBQ3 q3    qb3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAQ3 q3    sb3   xQ3   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBQ3 xQ3   qb3   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPAR3 qb3   clrb  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBR3 qb3   q3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAR3 qb3   clrb  xR3   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBR3 xR3   q3    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58

* decision register 3, loads at phi2 fall
XMTNM3 q3    ph2   m3    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                          $ low Vt for mid-rail on-resistance
XMTPM3 q3    ph2b  m3    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPM3 mb3   m3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNM3 mb3   m3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPMF3 mf3   mb3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.3        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNMF3 mf3   mb3   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNMF3 mf3   ph2b  m3    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                         $ low Vt for mid-rail on-resistance
XMTPMF3 mf3   ph2   m3    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNS3 mb3   ph2b  s3    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                          $ low Vt for mid-rail on-resistance
XMTPS3 mb3   ph2   s3    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPE3 en3   s3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNE3 en3   s3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPSF3 sf3   en3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.3        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNSF3 sf3   en3   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNSF3 sf3   ph2   s3    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                         $ low Vt for mid-rail on-resistance
XMTPSF3 sf3   ph2b  s3    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58

* gated phases 3, early and late
XMPAG13 g1b3  ph1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBG13 g1b3  en3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAG13 g1b3  ph1   xG13  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBG13 xG13  en3   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPG13 g13   g1b3  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNG13 g13   g1b3  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPH13 h1b3  g13   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNH13 h1b3  g13   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPJ13 h13   h1b3  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNJ13 h13   h1b3  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPAG23 g2b3  ph2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPBG23 g2b3  en3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNAG23 g2b3  ph2   xG23  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNBG23 xG23  en3   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPG23 g23   g2b3  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNG23 g23   g2b3  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPH23 h2b3  g23   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNH23 h2b3  g23   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPJ23 h23   h2b3  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNJ23 h23   h2b3  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58

* sampling capacitor Cs
* Top-plate switches open first and the driven plate follows on a late copy, so
* injection does not depend on vin. Switch widths scale with the capacitors, so
* the injected charge scales with Cs_eff as the signal does.
XMTNA0 vin   l1    a0    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                          $ low Vt for mid-rail on-resistance
XMTPA0 vin   l1b   a0    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNB0 b0    ph1   vref  vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                          $ low Vt for mid-rail on-resistance
XMTPB0 b0    ph1b  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTNC0 a0    l2    vref  vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                          $ low Vt for mid-rail on-resistance
XMTPC0 a0    l2b   vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMTND0 b0    ph2   vg    vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58                          $ low Vt for mid-rail on-resistance
XMTPD0 b0    ph2b  vg    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35       ad=0.145  as=0.145  pd=1.58   ps=1.58
XCS0  b0    a0    sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54                                                            $ 25 fF, bottom plate on the driven side

* extra capacitor 1 (2Cs)
XMTNA1 vin   h11   a1    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                          $ low Vt for mid-rail on-resistance
XMTPA1 vin   h1b1  a1    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMTNB1 b1    g11   vref  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                          $ low Vt for mid-rail on-resistance
XMTPB1 b1    g1b1  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMTNC1 a1    h21   vref  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                          $ low Vt for mid-rail on-resistance
XMTPC1 a1    h2b1  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMTND1 b1    g21   vg    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                          $ low Vt for mid-rail on-resistance
XMTPD1 b1    g2b1  vg    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58
XCS1  b1    a1    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* extra capacitor 2 (2Cs)
XMTNA2 vin   h12   a2    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                          $ low Vt for mid-rail on-resistance
XMTPA2 vin   h1b2  a2    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMTNB2 b2    g12   vref  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                          $ low Vt for mid-rail on-resistance
XMTPB2 b2    g1b2  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMTNC2 a2    h22   vref  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                          $ low Vt for mid-rail on-resistance
XMTPC2 a2    h2b2  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMTND2 b2    g22   vg    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                          $ low Vt for mid-rail on-resistance
XMTPD2 b2    g2b2  vg    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58
XCS2  b2    a2    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* extra capacitor 3 (2Cs)
XMTNA3 vin   h13   a3    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                          $ low Vt for mid-rail on-resistance
XMTPA3 vin   h1b3  a3    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMTNB3 b3    g13   vref  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                          $ low Vt for mid-rail on-resistance
XMTPB3 b3    g1b3  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMTNC3 a3    h23   vref  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                          $ low Vt for mid-rail on-resistance
XMTPC3 a3    h2b3  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMTND3 b3    g23   vg    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58                          $ low Vt for mid-rail on-resistance
XMTPD3 b3    g2b3  vg    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58
XCS3  b3    a3    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire loads
CWG   vg    vss   20f   $ wire
CWI   vin   vss   20f   $ wire

.ends scsw
