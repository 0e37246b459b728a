lf testbench: filter impedance, element values and poles
* ============================================================================
* lf.sp    Loop filter element values, zero, poles and area
* ============================================================================

.param cload_vctrl = 25f
.param cload_vc    = 100f
.param cload_cp    = 20f

* ----------------------------------------------------------------------------
* Filter driven by an AC pump current
* ----------------------------------------------------------------------------
* 1 Gohm stands in for the pump output resistance and sets the DC point
Iac      0        cp_a     dc 0  ac 1
Rcp      cp_a     vmid     1g
Vmid     vmid     0        {vdd/2}
Xac      0 cp_a c2_a vctrl_a vmid 0 vmid vc_a  lf
Ccp_a    cp_a     0        {cload_cp}      $ pump drains
Cvco_a   vctrl_a  0        {cload_vctrl}   $ fine follower gate and wire
Cvcl_a   vc_a     0        {cload_vc}      $ coarse tail gates and wire

* ----------------------------------------------------------------------------
* Element values, one node driven at a time
* ----------------------------------------------------------------------------
* Each copy holds every node at a DC source, 0.1 V apart across each resistor,
* and puts the AC drive on one node only, so its current gives one capacitor.
.subckt lfmeas cp_n c2_n vc_n ac_cp=0 ac_c2=0 ac_vc=0 cl_cp=1a cl_vctrl=1a
Vcp      cp_n     0        dc {vdd/2+0.1}  ac {ac_cp}
Vc2      c2_n     0        dc {vdd/2}      ac {ac_c2}
Vctl     vctrl_n  0        dc {vdd/2}      ac {ac_cp}
Vint     int_n    0        dc {vdd/2+0.1}
Vvc      vc_n     0        dc {vdd/2}      ac {ac_vc}
Vpre     pre_n    0        dc {vdd/2}
Xdut     0 cp_n c2_n vctrl_n pre_n 0 int_n vc_n  lf
Cpump    cp_n     0        {cl_cp}
Cvco     vctrl_n  0        {cl_vctrl}
.ends lfmeas

* MIM density at this corner, for the area, and a second size that splits
* the area and perimeter terms
Vmim     mim_top  0        dc 0  ac 1
XCmim    mim_top  0        sky130_fd_pr__cap_mim_m3_1  w=100  l=100
Vmims    mims_top 0        dc 0  ac 1
XCmims   mims_top 0        sky130_fd_pr__cap_mim_m3_1  w=50   l=50

Xm_dc    a1 a2 a3  lfmeas
Xm_cp    b1 b2 b3  lfmeas  ac_cp=1
Xm_c2    c1 c2 c3  lfmeas  ac_c2=1
Xm_vc    d1 d2 d3  lfmeas  ac_vc=1
Xm_ld    e1 e2 e3  lfmeas  ac_cp=1  cl_cp={cload_cp}  cl_vctrl={cload_vctrl}

.control
op
let r2   = 0.1/v.xm_dc.vc2#branch
let r4   = 0.1/v.xm_dc.vctl#branch
let rvc  = 0.1/v.xm_dc.vvc#branch
* carry the DC results over to the AC plots
set r2_dc  = $&r2
set r4_dc  = $&r4
set rvc_dc = $&rvc

ac lin 1 100k 100k
let r2   = $r2_dc
let r4   = $r4_dc
let rvc  = $rvc_dc
let w    = 2*pi*100e3
let c2v  = -imag(v.xm_c2.vc2#branch)/w
let cvcv = -imag(v.xm_vc.vvc#branch)/w
* cp and vctrl move together, so the pair of currents gives C1 and C4
let c1v  = -imag(v.xm_cp.vcp#branch)/w
let c4v  = -imag(v.xm_cp.vctl#branch)/w
let cmim = -imag(i(vmim))/w
let cmims = -imag(i(vmims))/w
let c1ld = -imag(v.xm_ld.vcp#branch)/w
let c4ld = -imag(v.xm_ld.vctl#branch)/w

* the pump and VCO loads count in the poles
let f_z  = 1/(2*pi*r2*c2v)
let f_p3 = (c1ld+c2v)/(2*pi*r2*c1ld*c2v)
let f_p4 = 1/(2*pi*r4*c4ld)
let f_vc = 1/(2*pi*rvc*cvcv)
let cap_area = (c1v + c2v + c4v + cvcv)/cmim*1e4

set fz_v  = $&f_z
set fp3_v = $&f_p3
set fp4_v = $&f_p4
set fvc_v = $&f_vc
set c1_v  = $&c1v
set c2_v  = $&c2v
set c4_v  = $&c4v
set cvc_v = $&cvcv
set area_v = $&cap_area
let mim_area = (cmim - 2*cmims)/5000
let mim_perim = (cmim - mim_area*1e4)/400
set mim_area_v = $&mim_area
set mim_perim_v = $&mim_perim
set c4ld_v = $&c4ld

* impedance check on the driven filter
ac dec 100 1k 1g
let r2 = $r2_dc
let r4 = $r4_dc
let rvc = $rvc_dc
let f_z = $fz_v
let f_p3 = $fp3_v
let f_p4 = $fp4_v
let f_vc = $fvc_v
let c1v = $c1_v
let c2v = $c2_v
let c4v = $c4_v
let cvcv = $cvc_v
let zph = 180/pi*cph(v(cp_a))
let fvec = frequency
.include measure/phase_peak.inc

let r2_kohm   = r2/1e3
let r4_kohm   = r4/1e3
let rvc_kohm  = rvc/1e3
let c1_pf     = c1v/1e-12
let c2_pf     = c2v/1e-12
let c4_pf     = c4v/1e-12
let cvc_pf    = cvcv/1e-12
let f_z_khz   = f_z/1e3
let f_p3_mhz  = f_p3/1e6
let f_p4_mhz  = f_p4/1e6
let f_vc_khz  = f_vc/1e3
let f_mid_khz = sqrt(f_z*f_p3)/1e3
let f_ph_max_khz = f_ph_max/1e3
let c2_over_c1 = c2v/c1v
let f_vc_over_f_z = f_vc/f_z
let cap_area_mm2 = $area_v/1e6
let c4_load_pf = $c4ld_v/1e-12
let mim_area_ff_per_um2 = $mim_area_v/1e-15
let mim_perimeter_ff_per_um = $mim_perim_v/1e-15

echo "r2_kohm = $&r2_kohm"
echo "r4_kohm = $&r4_kohm"
echo "rvc_kohm = $&rvc_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c4_pf = $&c4_pf"
echo "c4_load_pf = $&c4_load_pf"
echo "cvc_pf = $&cvc_pf"
echo "f_z_khz = $&f_z_khz"
echo "f_p3_mhz = $&f_p3_mhz"
echo "f_p4_mhz = $&f_p4_mhz"
echo "f_vc_khz = $&f_vc_khz"
echo "f_mid_khz = $&f_mid_khz"
echo "f_ph_max_khz = $&f_ph_max_khz"
echo "c2_over_c1 = $&c2_over_c1"
echo "f_vc_over_f_z = $&f_vc_over_f_z"
echo "cap_area_mm2 = $&cap_area_mm2"
echo "mim_area_ff_per_um2 = $&mim_area_ff_per_um2"
echo "mim_perimeter_ff_per_um = $&mim_perimeter_ff_per_um"
.endc

.end
