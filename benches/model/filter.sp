Cuplin filter element values with the oscillator's gate loads
* ============================================================================
* filter.sp    Fine filter and V_C low-pass, R from DC and C from AC
* ============================================================================

.include @HEADER@
.include @NETLIST@

* Every copy holds each node at a source, 0.1 V apart across each resistor,
* and drives one node in AC, so that the imaginary part of one source's
* current gives one capacitance. cp and vctrl move together in the fine copy,
* so no AC current flows in R4.

vsup     vdd      0  {vdd}

* ----------------------------------------------------------------------------
* Fine copy: C1 and C4, with the oscillator's fine gates on vctrl
* ----------------------------------------------------------------------------
vcp_f    cp_f     0  dc {vdd/2+0.1}  ac 1
vc2_f    c2_f     0  dc {vdd/2}
vctl_f   vctrl_f  0  dc {vdd/2}      ac 1
vint_f   int_f    0  dc {vdd/2+0.1}
vvc_f    vc_f     0  dc {vdd/2}
xlf_f    0 cp_f c2_f vctrl_f vpre 0 int_f vc_f    lf
xvco_f   vdd 0 vctrl_f vc_f 0 0 0 0 outp_f outn_f    vco
cw_f     vctrl_f  0  @WIRE_VCTRL@

* ----------------------------------------------------------------------------
* C2 copy
* ----------------------------------------------------------------------------
vcp_z    cp_z     0  dc {vdd/2+0.1}
vc2_z    c2_z     0  dc {vdd/2}      ac 1
vctl_z   vctrl_z  0  dc {vdd/2}
vint_z   int_z    0  dc {vdd/2+0.1}
vvc_z    vc_z     0  dc {vdd/2}
xlf_z    0 cp_z c2_z vctrl_z vpre 0 int_z vc_z    lf

* ----------------------------------------------------------------------------
* Coarse copy: Cvc, with the oscillator's coarse gates on vc
* ----------------------------------------------------------------------------
vcp_c    cp_c     0  dc {vdd/2+0.1}
vc2_c    c2_c     0  dc {vdd/2}
vctl_c   vctrl_c  0  dc {vdd/2}
vint_c   int_c    0  dc {vdd/2+0.1}
vvc_c    vc_c     0  dc {vdd/2}      ac 1
xlf_c    0 cp_c c2_c vctrl_c vpre 0 int_c vc_c    lf
xvco_c   vdd 0 vctrl_c vc_c 0 0 0 0 outp_c outn_c    vco
cw_c     vc_c     0  @WIRE_VC@

vpre     vpre     0  {vdd/2}

.control
op
let r2  = 0.1/i(vc2_z)
let r4  = 0.1/i(vctl_z)
let rvc = 0.1/i(vvc_c)
echo "r2 = $&r2"
echo "r4 = $&r4"
echo "rvc = $&rvc"

ac lin 1 @FREQ@ @FREQ@
let w   = 2*pi*@FREQ@
let c1  = -imag(i(vcp_f))/w
let c4  = -imag(i(vctl_f))/w
let c2  = -imag(i(vc2_z))/w
let cvc = -imag(i(vvc_c))/w
echo "c1 = $&c1"
echo "c4 = $&c4"
echo "c2 = $&c2"
echo "cvc = $&cvc"
.endc
.end
