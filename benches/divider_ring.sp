divider_ring: ring, phase buffers and loads, divider on ph0 counting its own ring
* =============================================================================
* divider_ring.sp: ring tuning steps and divider counts on the core arrangement
* =============================================================================
* band, kick, tstop, step, counting, first, and the tune levels tune0 to tune5
* with the start times at1 to at5 come from rxpll/fit.py and rxpll/divider.py.
.param counting=0 step=2p first=0
.param tune0=0 tune1=0 tune2=0 tune3=0 tune4=0 tune5=0
.param at1=1 at2=2 at3=3 at4=4 at5=5
.csparam counting={counting}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd      vdd       0  {vdd}
vring    vdd_ring  0  {vdd}
vlane    vdd_lane  0  {vdd}
vdiv     vdd_div   0  {vdd}

* -----------------------------------------------------------------------------
* Band code
* -----------------------------------------------------------------------------
.param bit0 = {floor(band/1)  - 2*floor(band/2)}
.param bit1 = {floor(band/2)  - 2*floor(band/4)}
.param bit2 = {floor(band/4)  - 2*floor(band/8)}
.param bit3 = {floor(band/8)  - 2*floor(band/16)}
.param bit4 = {floor(band/16) - 2*floor(band/32)}

vband0   code0  0      {vdd*bit0}
vband1   code1  0      {vdd*bit1}
vband2   code2  0      {vdd*bit2}
vband3   code3  0      {vdd*bit3}
vband4   code4  0      {vdd*bit4}
rband0   code0  band0  1k
rband1   code1  band1  1k
rband2   code2  band2  1k
rband3   code3  band3  1k
rband4   code4  band4  1k

* -----------------------------------------------------------------------------
* Tune steps
* -----------------------------------------------------------------------------
* Each level is reached in 20 ps and held to the next start time. The
* control pair sees the filter resistor, as in the ring bench.
.param edge=20p
vctrl_p  tune_p  0  pwl(0 {vdd/2+tune0/2}
+ {at1} {vdd/2+tune0/2} {at1+edge} {vdd/2+tune1/2}
+ {at2} {vdd/2+tune1/2} {at2+edge} {vdd/2+tune2/2}
+ {at3} {vdd/2+tune2/2} {at3+edge} {vdd/2+tune3/2}
+ {at4} {vdd/2+tune3/2} {at4+edge} {vdd/2+tune4/2}
+ {at5} {vdd/2+tune4/2} {at5+edge} {vdd/2+tune5/2})
vctrl_n  tune_n  0  pwl(0 {vdd/2-tune0/2}
+ {at1} {vdd/2-tune0/2} {at1+edge} {vdd/2-tune1/2}
+ {at2} {vdd/2-tune1/2} {at2+edge} {vdd/2-tune2/2}
+ {at3} {vdd/2-tune2/2} {at3+edge} {vdd/2-tune3/2}
+ {at4} {vdd/2-tune3/2} {at4+edge} {vdd/2-tune4/2}
+ {at5} {vdd/2-tune4/2} {at5+edge} {vdd/2-tune5/2})
rctrl_p  tune_p  ctrl_p  {9k*res_scale}
rctrl_n  tune_n  ctrl_n  {9k*res_scale}

* -----------------------------------------------------------------------------
* Bias, V-to-I and ring
* -----------------------------------------------------------------------------
xbias    vdd       0  vcm     vtap_hi  vtap_lo  ib_pump  ib_tune  ib_ring  bias
npump    ib_pump   ib_pump    0        0        nmos_lvt  nfin=4  l=40n   $ stands for the pump reference diode
xtune    vdd_ring  0  ctrl_p  ctrl_n   ib_tune  itune_p  itune_n  tune_vi
xring    vdd_ring  0  itune_p itune_n  ib_ring  band0  band1  band2  band3  band4
+        p0  p1  p2  p3  p4  p5  p6  p7  ring

* -----------------------------------------------------------------------------
* Phase buffers and loads
* -----------------------------------------------------------------------------
xbuf0    vdd  0  p0  p4  ph0  ph4  phase_buffer
xbuf1    vdd  0  p1  p5  ph1  ph5  phase_buffer
xbuf2    vdd  0  p2  p6  ph2  ph6  phase_buffer
xbuf3    vdd  0  p3  p7  ph3  ph7  phase_buffer

xlane0   vdd_lane  0  ph0  lane_load
xlane1   vdd_lane  0  ph1  lane_load
xlane2   vdd_lane  0  ph2  lane_load
xlane3   vdd_lane  0  ph3  lane_load
xlane4   vdd_lane  0  ph4  lane_load
xlane5   vdd_lane  0  ph5  lane_load
xlane6   vdd_lane  0  ph6  lane_load
xlane7   vdd_lane  0  ph7  lane_load

xdiv1    vdd_div   0  ph1  div_load
xdiv2    vdd_div   0  ph2  div_load
xdiv3    vdd_div   0  ph3  div_load
xdiv4    vdd_div   0  ph4  div_load
xdiv5    vdd_div   0  ph5  div_load
xdiv6    vdd_div   0  ph6  div_load
xdiv7    vdd_div   0  ph7  div_load

* -----------------------------------------------------------------------------
* Divider on ph0
* -----------------------------------------------------------------------------
* Tuning steps only need the divider's input load, so the dummy stands in
* there and the run is a third shorter.
.if (counting == 0)
xdiv0    vdd_div   0  ph0  div_load
.else
xdiv0    vdd_div   0  ph0  mod0  mod1  mod2  mod3  mod4  div_out  divider

* PFD input on div_out
Npl      fb_in  div_out  vdd  vdd  pmos_lvt  nfin=2  l=20n   $ the PFD's fb input inverter
Nnl      fb_in  div_out  0    0    nmos_lvt  nfin=2  l=20n   $ the PFD's fb input inverter
cfb      fb_in  0  {0.15f*wire_scale}

* Modulus register
* The register stands for the logic's DIVIDE field, which is clocked by the
* reference and so, in lock, changes just after a rising edge of div_out. It
* steps through N = 13 to 19 from a one-hot ring of seven flip-flops, one
* code for every second rising edge of div_out, and drives mod0 to mod4
* through CMOS buffers like the logic's output cells. The divider takes bit
* 4 within the period in which it changes and bits 0 and 1 a period later,
* so only the second period of each code is a clean count.
asense   [div_out]  [clock]  sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* d_dff adds its rise_delay and fall_delay (1 ns unless given) to clk_delay
.model flop     d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p ic=0)
.model flop_set d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p ic=1)
.model gate     d_or(rise_delay=10p fall_delay=10p)
* The register starts at N = 13 (first = 0) or at N = 17 (first = 4), so that
* the codes can be counted in two runs side by side.
ahalf    half_b  clock  NULL  NULL  half  half_b  flop
.if (first == 4)
aone0    one6  half   NULL  NULL  one0  one0_b  flop
aone4    one3  half   NULL  NULL  one4  one4_b  flop_set
.else
aone0    one6  half   NULL  NULL  one0  one0_b  flop_set
aone4    one3  half   NULL  NULL  one4  one4_b  flop
.endif
aone1    one0  half   NULL  NULL  one1  one1_b  flop
aone2    one1  half   NULL  NULL  one2  one2_b  flop
aone3    one2  half   NULL  NULL  one3  one3_b  flop
aone5    one4  half   NULL  NULL  one5  one5_b  flop
aone6    one5  half   NULL  NULL  one6  one6_b  flop

* N = 13 + state: bit 0 in 13, 15, 17, 19; bit 1 in 14, 15, 18, 19;
* bits 2 and 3 in 13 to 15; bit 4 in 16 to 19
abit0    [one0 one2 one4 one6]  code0  gate
abit1    [one1 one2 one5 one6]  code1  gate
abit2    [one0 one1 one2]       code2  gate
abit3    [one0 one1 one2]       code3  gate
abit4    [one3 one4 one5 one6]  code4  gate

.model level dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
alevel   [code0 code1 code2 code3 code4]  [level0 level1 level2 level3 level4]  level
rmod0    level0  drive0  1k
rmod1    level1  drive1  1k
rmod2    level2  drive2  1k
rmod3    level3  drive3  1k
rmod4    level4  drive4  1k
Np_mod0a drive0_b drive0 vdd vdd pmos_lvt nfin=2 l=20n   $ INVx1-like first stage of the output cell
Nn_mod0a drive0_b drive0 0   0   nmos_lvt nfin=2 l=20n   $ INVx1-like first stage of the output cell
Np_mod0b mod0     drive0_b vdd vdd pmos_lvt nfin=2 l=20n $ drives one program inverter and its wire
Nn_mod0b mod0     drive0_b 0   0   nmos_lvt nfin=2 l=20n $ drives one program inverter and its wire
Np_mod1a drive1_b drive1 vdd vdd pmos_lvt nfin=2 l=20n   $ as bit 0
Nn_mod1a drive1_b drive1 0   0   nmos_lvt nfin=2 l=20n   $ as bit 0
Np_mod1b mod1     drive1_b vdd vdd pmos_lvt nfin=2 l=20n $ as bit 0
Nn_mod1b mod1     drive1_b 0   0   nmos_lvt nfin=2 l=20n $ as bit 0
Np_mod2a drive2_b drive2 vdd vdd pmos_lvt nfin=2 l=20n   $ as bit 0
Nn_mod2a drive2_b drive2 0   0   nmos_lvt nfin=2 l=20n   $ as bit 0
Np_mod2b mod2     drive2_b vdd vdd pmos_lvt nfin=2 l=20n $ as bit 0
Nn_mod2b mod2     drive2_b 0   0   nmos_lvt nfin=2 l=20n $ as bit 0
Np_mod3a drive3_b drive3 vdd vdd pmos_lvt nfin=2 l=20n   $ as bit 0
Nn_mod3a drive3_b drive3 0   0   nmos_lvt nfin=2 l=20n   $ as bit 0
Np_mod3b mod3     drive3_b vdd vdd pmos_lvt nfin=2 l=20n $ as bit 0
Nn_mod3b mod3     drive3_b 0   0   nmos_lvt nfin=2 l=20n $ as bit 0
Np_mod4a drive4_b drive4 vdd vdd pmos_lvt nfin=2 l=20n   $ as bit 0
Nn_mod4a drive4_b drive4 0   0   nmos_lvt nfin=2 l=20n   $ as bit 0
Np_mod4b mod4     drive4_b vdd vdd pmos_lvt nfin=4 l=20n $ drives the range extension and the program inverter of cell 3
Nn_mod4b mod4     drive4_b 0   0   nmos_lvt nfin=4 l=20n $ drives the range extension and the program inverter of cell 3
Cwire_drive0_b drive0_b 0 {0.15f*wire_scale}
Cwire_drive1_b drive1_b 0 {0.15f*wire_scale}
Cwire_drive2_b drive2_b 0 {0.15f*wire_scale}
Cwire_drive3_b drive3_b 0 {0.15f*wire_scale}
Cwire_drive4_b drive4_b 0 {0.15f*wire_scale}
Cwire_mod0     mod0     0 {0.15f*wire_scale}
Cwire_mod1     mod1     0 {0.15f*wire_scale}
Cwire_mod2     mod2     0 {0.15f*wire_scale}
Cwire_mod3     mod3     0 {0.15f*wire_scale}
Cwire_mod4     mod4     0 {0.15f*wire_scale}
.endif

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The ring starts from a kick on stage 0 and its other nodes from the
* operating point, so the buffers' coupling capacitors start charged for the
* average of the swing. rshunt lets the operating point converge with the
* floating plates of the unselected band capacitors.
.nodeset v(p0)={vdd/2} v(p1)={vdd/2} v(p2)={vdd/2} v(p3)={vdd/2}
+        v(p4)={vdd/2} v(p5)={vdd/2} v(p6)={vdd/2} v(p7)={vdd/2}
.ic v(p0)={vdd/2+kick} v(p4)={vdd/2-kick}

.options method=trap rshunt=1e9
* The register's XSPICE flops would cut trtol to 1 for the whole deck, and
* the counts need no more than the ring bench's default of 7.
.options xtrtol=7
.tran {step} {tstop} 0 {step}

.control
run
if counting = 0
  wrdata waves.txt v(ph0) v(ctrl_p)
else
  wrdata waves.txt v(ph0) v(div_out) v(mod0) v(mod1) v(mod2) v(mod3) v(mod4)
end
let last_time = time[length(time)-1]
print last_time
.endc
.end
