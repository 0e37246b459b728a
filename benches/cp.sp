Cuplin charge pump bench
* ============================================================================
* cp.sp    Charge pump current matching, charge and power
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The switched pump has its own supply for power_mw, and the bias blocks
* have another, so neither they nor the icp_ref current are counted.
vdda   vdd     0       {vdd}
vddc   vddsw   0       {vdd}
vbias  vddb    0       {vdd}

* ----------------------------------------------------------------------------
* Bias blocks
* ----------------------------------------------------------------------------
* The bias block has one icp_ref output for the chip's one pump, so every
* pump here gets its own enabled bias block, with V_C at its V_ref as after
* a band search.
xbiasa vddb 0 vddb vrefa ibna ibpa icpa_m vrefa vloa vhia bias
xbiasb vddb 0 vddb vrefb ibnb ibpb icpb   vrefb vlob vhib bias
xbiasc vddb 0 vddb vrefc ibnc ibpc icpc   vrefc vloc vhic bias
xbiasd vddb 0 vddb vrefd ibnd ibpd icpd   vrefd vlod vhid bias

vicpa  icpa_m  icpa    0
cwa    icpa    0       40f    $ wire
cwb    icpb    0       40f    $ wire
cwc    icpc    0       40f    $ wire
cwd    icpd    0       40f    $ wire

* ----------------------------------------------------------------------------
* Static pumps
* ----------------------------------------------------------------------------
* Pump a holds UP on, pump b holds DN on, and pump d has UP on with en low.
* Every output follows vsweep.
vsweep sweep   0       0.9
vouta  outa    sweep   0
voutb  outb    sweep   0
voutd  outd    sweep   0

vupa   upa     0       {vdd}
vupba  upba    0       0
vdna   dna     0       0
vdnba  dnba    0       {vdd}
xa     vdd 0 upa upba dna dnba vdd icpa outa cp

vupb   upb_    0       0
vupbb  upbb    0       {vdd}
vdnb   dnb_    0       {vdd}
vdnbb  dnbb    0       0
xb     vdd 0 upb_ upbb dnb_ dnbb vdd icpb outb cp

ven    end     0       0
xd     vdd 0 upa upba dna dnba end icpd outd cp

* ----------------------------------------------------------------------------
* Switched pump
* ----------------------------------------------------------------------------
* UP is 1.2 ns wide and DN 0.2 ns, so the net pulse is 1.0 ns a cycle.
* Each line comes through 150 ohm with 80 ps edges.
.param tper=20n tr=80p wup=1.2n wdn=0.2n
vupg   upg     0       pulse(0      {vdd}  2n  {tr} {tr} {wup} {tper})
vupbg  upbg    0       pulse({vdd}  0      2n  {tr} {tr} {wup} {tper})
vdng   dng     0       pulse(0      {vdd}  2n  {tr} {tr} {wdn} {tper})
vdnbg  dnbg    0       pulse({vdd}  0      2n  {tr} {tr} {wdn} {tper})
rupg   upg     upc     150
rupbg  upbg    upbc    150
rdng   dng     dnc     150
rdnbg  dnbg    dnbc    150
voutc  outc    0       0.9
xc     vddsw 0 upc upbc dnc dnbc vddsw icpc outc cp

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
* Current matching over the output range
dc vsweep 0.5 1.3 0.2
let iup = i(vouta) * 1e6
let idn = -i(voutb) * 1e6
let mismatch = 200 * abs(iup - idn) / (iup + idn)
let mismatch_pct_max = vecmax(mismatch)
let ioff = abs(i(voutd)) * 1e9
let iref = i(vicpa) * 1e6
let icp_ref_ua = iref[2]
let icp_off_na = vecmax(ioff)
let k = 0
foreach tag 0p5 0p7 0p9 1p1 1p3
  let up_k = iup[k]
  let dn_k = idn[k]
  echo "icp_up_ua_$tag = $&up_k"
  echo "icp_dn_ua_$tag = $&dn_k"
  let k = k + 1
end
echo "mismatch_pct_max = $&mismatch_pct_max"
echo "icp_off_na = $&icp_off_na"
echo "icp_ref_ua = $&icp_ref_ua"

* Switched run, one cycle after four to settle
tran 10p 102n 0 20p
meas tran charge_c integ i(voutc) from=81n to=101n
meas tran supply_a avg i(vddc) from=81n to=101n
let qnet_fc = charge_c * 1e15
let power_mw = -supply_a * v(vddsw)[0] * 1e3
echo "qnet_fc = $&qnet_fc"
echo "power_mw = $&power_mw"
.endc

.end
