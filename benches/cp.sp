Cuplin charge pump bench
* ============================================================================
* cp.sp    Charge pump current and pulse matching, charge and power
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
xbiase vddb 0 vddb vrefe ibne ibpe icpe   vrefe vloe vhie bias

vicpa  icpa_m  icpa    0
cwa    icpa    0       40f    $ wire
cwb    icpb    0       40f    $ wire
cwc    icpc    0       40f    $ wire
cwd    icpd    0       40f    $ wire
cwe    icpe    0       40f    $ wire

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
* Pulsed pump
* ----------------------------------------------------------------------------
* Pump e gives one UP pulse (upon = 1) or one DN pulse (dnon = 1) of wpulse
* every cycle, with the other switch held off, into vout at a level set in
* the run.
.param wpulse=1n upon=1 dnon=0
vupe   upe     0       pulse(0      {vdd*upon}      2n  {tr} {tr} {wpulse} {tper})
vupbe  upbe    0       pulse({vdd}  {vdd*(1-upon)}  2n  {tr} {tr} {wpulse} {tper})
vdne   dne     0       pulse(0      {vdd*dnon}      2n  {tr} {tr} {wpulse} {tper})
vdnbe  dnbe    0       pulse({vdd}  {vdd*(1-dnon)}  2n  {tr} {tr} {wpulse} {tper})
rupe   upe     upec    150
rupbe  upbe    upbec   150
rdne   dne     dnec    150
rdnbe  dnbe    dnbec   150
vout   oute    0       0.9
xe     vdd 0 upec upbec dnec dnbec vdd icpe oute cp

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

* UP against DN charge of equal pulses
* Each pair runs one settling cycle and three measured ones with UP pulses,
* then the same with DN pulses, and the dummy node's largest departure from
* the output is kept for each run. Vectors that outlive a run are made in the
* const plot first.
setplot const
compose match_level values 0.5 0.5 0.9 0.9 1.3 1.3
compose match_width values 1e-9 18e-9 1e-9 18e-9 1e-9 18e-9
let cycles       = 3
let period       = 20e-9
let cycle_start  = 1.5e-9
let cycle_charge = 0*vector(2*length(match_level)*cycles)
let dummy_dev    = 0*vector(2*length(match_level))
let case_index   = 0
let level        = 0
let width        = 0
let pair         = 0
while pair < length(match_level)
  let level = match_level[pair]
  let width = match_width[pair]
  alterparam wpulse = $&width
  alterparam upon = 1
  alterparam dnon = 0
  reset
  alter vout dc = $&level
  tran 10p 82n 0 20p
  let case_index = 2*pair
  .include measure/pump_cycles.inc
  let dummy_v  = v(xe.dum)
  let output_v = v(oute)
  .include measure/pump_dummy.inc

  alterparam upon = 0
  alterparam dnon = 1
  reset
  alter vout dc = $&level
  tran 10p 82n 0 20p
  let case_index = 2*pair + 1
  .include measure/pump_cycles.inc
  let dummy_v  = v(xe.dum)
  let output_v = v(oute)
  .include measure/pump_dummy.inc
  let pair = pair + 1
end
.include measure/pump_match.inc
let k = 0
while k < length(dummy_dev)
  let dummy_mv = dummy_dev[k]*1e3
  let level_v  = match_level[floor(k/2)]
  let width_ps = match_width[floor(k/2)]*1e12
  set direction = "UP"
  if k - 2*floor(k/2) > 0
    set direction = "DN"
  end
  echo "pump dummy node, $&width_ps ps $direction pulses at $&level_v V: $&dummy_mv mV off the output"
  let k = k + 1
end
let dummy_dev_mv_max = vecmax(dummy_dev)*1e3
echo "dummy_dev_mv_max = $&dummy_dev_mv_max"
.endc

.end
