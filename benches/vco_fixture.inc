* ============================================================================
* vco_fixture.inc Ring with its buffer, controls and band bits
* ============================================================================

* ----------------------------------------------------------------------------
* Sweep parameters
* ----------------------------------------------------------------------------
.param code  = 0
.param dvc   = 0
.param dvf   = 0
.param vfix  = 0
.param track = 1
.param warm  = 0
.param bit0  = 'floor(code/1) - 2*floor(code/2)'
.param bit1  = 'floor(code/2) - 2*floor(code/4)'
.param bit2  = 'floor(code/4) - 2*floor(code/8)'
.param bit3  = 'floor(code/8) - 2*floor(code/16)'

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vsup     sup      0        pwl(0 {warm*vdd} 1n {vdd})
rsup     sup      vdda     0.5
cdec     vdda     0        20p

* ----------------------------------------------------------------------------
* Fine control through the loop filter
* ----------------------------------------------------------------------------
vfine    fine     0        {vfix + track*(vdd/2 + dvf)}
rfine    fine     vctrl    100k                        $ charge pump output
c1       vctrl    0        1.4p
r2       vctrl    c2       21.6k
c2       c2       0        41.7p

* ----------------------------------------------------------------------------
* Coarse control through the V_C filter
* ----------------------------------------------------------------------------
vcoarse  coarse   0        {vdd/2 + dvc}
rvc      coarse   vc       10k
cvc      vc       0        50p

* ----------------------------------------------------------------------------
* Band bits
* ----------------------------------------------------------------------------
vb3      band3    0        {vdd*bit3}
vb2      band2    0        {vdd*bit2}
vb1      band1    0        {vdd*bit1}
vb0      band0    0        {vdd*bit0}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut     vdda 0 vctrl vc band3 band2 band1 band0 outp outn vco

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
vsupb    supb     0        pwl(0 {warm*vdd} 1n {vdd})
rsupb    supb     vddb     0.5
cdecb    vddb     0        20p

xbuf     vddb 0 outp outn clk_out clk_div buf
cout     clk_out  0        20f                         $ serializer input
cdiv     clk_div  0        10f                         $ prescaler input

* The extra 0.5 fF on outn stands for layout mismatch. With the supply ramp
* it moves the ring off its balanced operating point, so start-up does not
* rest on the buffer's own asymmetry.
cskew    outn     0        0.5f

* A warm run starts from the operating point at full supply, which the kick
* moves the ring off.
ikick    outn     0        pulse(0 {warm*200u} 0 50p 50p 200p)
