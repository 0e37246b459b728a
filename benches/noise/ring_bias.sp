Cuplin ring oscillator node noise at bias points of its cycle
* ============================================================================
* ring_bias.sp    Short-circuit noise current of each ring node
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @RING@

* ----------------------------------------------------------------------------
* Supply and tuning
* ----------------------------------------------------------------------------
vsup     vdd      0  dc {vdd} ac 1
vctrl    vctrl    0  @VCTRL@
vvc      vc       0  @VC@
vband3   band3    0  @BIT3@
vband2   band2    0  @BIT2@
vband1   band1    0  @BIT1@
vband0   band0    0  @BIT0@
vmc      mc       0  0

* ----------------------------------------------------------------------------
* Oscillator loaded as in the loop
* ----------------------------------------------------------------------------
xvco     vdd 0 vctrl vc band3 band2 band1 band0 outp outn
+        s1p s1n s2p s2n t1 t2 t3                            vco_nodes
xbuf     vdd 0 outp outn clk_out clk_div                     buf
xpresc   vdd 0 clk_div mc presc_out                          presc
cout     clk_out    0  20f          $ serializer input
cw_div   clk_div    0  @WIRE_CLK_DIV@
cw_presc presc_out  0  8f           $ divider input and wire, estimated

* ----------------------------------------------------------------------------
* Ring nodes held at their transient voltages
* ----------------------------------------------------------------------------
* Each node is held through a 0 V sense, and a 1 ohm transresistance turns
* the noise current into the node into a voltage that .noise can read.
vhold_outp  hold_outp  0  0
vhold_outn  hold_outn  0  0
vhold_s1p   hold_s1p   0  0
vhold_s1n   hold_s1n   0  0
vhold_s2p   hold_s2p   0  0
vhold_s2n   hold_s2n   0  0
vhold_t1    hold_t1    0  0
vhold_t2    hold_t2    0  0
vhold_t3    hold_t3    0  0

vsense_outp outp  hold_outp  0
vsense_outn outn  hold_outn  0
vsense_s1p  s1p   hold_s1p   0
vsense_s1n  s1n   hold_s1n   0
vsense_s2p  s2p   hold_s2p   0
vsense_s2n  s2n   hold_s2n   0
vsense_t1   t1    hold_t1    0
vsense_t2   t2    hold_t2    0
vsense_t3   t3    hold_t3    0

hsense_outp sense_outp  0  vsense_outp  1
hsense_outn sense_outn  0  vsense_outn  1
hsense_s1p  sense_s1p   0  vsense_s1p   1
hsense_s1n  sense_s1n   0  vsense_s1n   1
hsense_s2p  sense_s2p   0  vsense_s2p   1
hsense_s2n  sense_s2n   0  vsense_s2n   1
hsense_t1   sense_t1    0  vsense_t1    1
hsense_t2   sense_t2    0  vsense_t2    1
hsense_t3   sense_t3    0  vsense_t3    1

.options rshunt=1e10

.control
set noaskquit
set nodes = ( outp outn s1p s1n s2p s2n t1 t2 t3 )
compose v_outp values @V_OUTP@
compose v_outn values @V_OUTN@
compose v_s1p  values @V_S1P@
compose v_s1n  values @V_S1N@
compose v_s2p  values @V_S2P@
compose v_s2n  values @V_S2N@
compose v_t1   values @V_T1@
compose v_t2   values @V_T2@
compose v_t3   values @V_T3@
let points = length(v_outp)
let k = 0
while k < points
  foreach node $nodes
    let value = v_{$node}[k]
    alter vhold_{$node} dc = $&value
  end
  set kv = "$&k"
  foreach node $nodes
    noise v(sense_{$node}) vsup dec @PER_DECADE@ @FSTART@ @FSTOP@
    setplot noise1
    wrdata @OUT@_{$kv}_{$node} onoise_spectrum
    destroy all
    setplot const
  end
  let k = k + 1
end
.endc
.end
