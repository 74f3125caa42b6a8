divider_buffer: divider on ph0 of one phase buffer, driven as the ring drives it
* =============================================================================
* divider_buffer.sp: divider counts through one phase buffer
* =============================================================================
* freq, swing, vcm_ring, edge, rsource, hold, step and tstop come from
* rxpll/divider.py.
.param step=3p

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd      vdd       0  {vdd}
vlane    vdd_lane  0  {vdd}
vdiv     vdd_div   0  {vdd}

* -----------------------------------------------------------------------------
* Ring node source
* -----------------------------------------------------------------------------
* Both sides start at the ring's mean, so that the operating point charges the
* buffer's coupling capacitors as the ring's own operating point does. rsource
* is the ring stage's output resistance measured from the ring at this
* corner, so it is not scaled by res_scale.
.param period = {1/freq}
.param low    = {vcm_ring-swing/4}
.param high   = {vcm_ring+swing/4}
.param t1     = {edge/2}
.param t2     = {period/2-edge/2}
.param t3     = {period/2+edge/2}
.param t4     = {period-edge/2}
.param t5     = {period+edge/2}

vsrc_p   src_p   0  pwl(0 {vcm_ring} {t1} {high} {t2} {high} {t3} {low}  {t4} {low}  {t5} {high}) r={t1}
vsrc_n   src_n   0  pwl(0 {vcm_ring} {t1} {low}  {t2} {low}  {t3} {high} {t4} {high} {t5} {low})  r={t1}
rsrc_p   src_p   ring_p  {rsource}
rsrc_n   src_n   ring_n  {rsource}
cw_ringp ring_p  0       {0.15f*wire_scale}
cw_ringn ring_n  0       {0.15f*wire_scale}

* -----------------------------------------------------------------------------
* Phase buffer and loads
* -----------------------------------------------------------------------------
xbuffer  vdd       0  ring_p  ring_n  ph0  ph4  phase_buffer
xlane0   vdd_lane  0  ph0     lane_load
xlane4   vdd_lane  0  ph4     lane_load
xdiv4    vdd_div   0  ph4     div_load
xdiv0    vdd_div   0  ph0     mod0  mod1  mod2  mod3  mod4  div_out  divider

* PFD input on div_out
Npl      fb_in  div_out  vdd  vdd  pmos_lvt  nfin=2  l=20n   $ the PFD's fb input inverter
Nnl      fb_in  div_out  0    0    nmos_lvt  nfin=2  l=20n   $ the PFD's fb input inverter
cfb      fb_in  0  {0.15f*wire_scale}

* -----------------------------------------------------------------------------
* Modulus register
* -----------------------------------------------------------------------------
* The register stands for the logic's DIVIDE field, which is clocked by the
* reference and so, in lock, changes just after a rising edge of div_out. It
* drives mod0 to mod4 through CMOS buffers like the logic's output cells. The
* divider takes bit 4 within the period in which it changes and bits 0 and 1
* a period later, so each code is held for two periods of div_out.
asense   [div_out start_level]  [clock start]  sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* d_dff adds its rise_delay and fall_delay (1 ns unless given) to clk_delay
.model flop     d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p ic=0)
.model flop_set d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p ic=1)
.model gate     d_or(rise_delay=10p fall_delay=10p)
.model both     d_and(rise_delay=10p fall_delay=10p)

* The register holds N = 13 until the buffer's self-bias has settled. start
* is taken on a div_out edge, so that the first step, like every later one,
* follows an edge.
vstart   start_level  0  pwl(0 0 {hold} 0 {hold+20p} {vdd})
arun     start   clock  NULL  NULL  run     run_b   flop
atoggle  [half_b run]   toggle  both
ahalf    toggle  clock  NULL  NULL  half    half_b  flop

* one step through N = 13 to 19 for every second rising edge of div_out
aone0    one6  half   NULL  NULL  one0  one0_b  flop_set
aone1    one0  half   NULL  NULL  one1  one1_b  flop
aone2    one1  half   NULL  NULL  one2  one2_b  flop
aone3    one2  half   NULL  NULL  one3  one3_b  flop
aone4    one3  half   NULL  NULL  one4  one4_b  flop
aone5    one4  half   NULL  NULL  one5  one5_b  flop
aone6    one5  half   NULL  NULL  one6  one6_b  flop

* The run stops at the second step to N = 14, which closes the judged period
* of N = 13, because nothing after it is judged.
astepped run        one1  NULL  NULL  stepped  stepped_b  flop
afinish  stepped    one1  NULL  NULL  finish   finish_b   flop

* N = 13 + state: bit 0 in 13, 15, 17, 19; bit 1 in 14, 15, 18, 19;
* bits 2 and 3 in 13 to 15; bit 4 in 16 to 19
abit0    [one0 one2 one4 one6]  code0  gate
abit1    [one1 one2 one5 one6]  code1  gate
abit2    [one0 one1 one2]       code2  gate
abit3    [one0 one1 one2]       code3  gate
abit4    [one3 one4 one5 one6]  code4  gate

.model level dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
alevel   [code0 code1 code2 code3 code4]  [level0 level1 level2 level3 level4]  level
aend     [finish]  [finish_level]  level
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

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.options method=trap
* The register's XSPICE flops set trtol to 1 for the whole deck. At 7, as
* in the ring bench, ngspice accepted one-sample spikes of up to 0.17 V on
* the buffer's coupled inputs at the corners of the source's waveform, which
* the self-bias check read as up to 1.68 mV of movement after the hold
* against its 2 mV, and the 3 ps run stopped at ff's slowest setting.
.options xtrtol=1
.tran {step} {tstop} 0 {step}

.control
* Only the written nodes are kept, because all of them take a few hundred MB
* at the slowest setting.
save v(ph0) v(div_out) v(mod0) v(mod1) v(mod2) v(mod3) v(mod4) v(xbuffer.a_p) v(xbuffer.a_n) v(finish_level)
* ngspice logs this stop as too many iterations without convergence.
stop when v(finish_level) > 0.3
run
wrdata waves.txt v(ph0) v(div_out) v(mod0) v(mod1) v(mod2) v(mod3) v(mod4) v(xbuffer.a_p) v(xbuffer.a_n)
let last_time = time[length(time)-1]
print last_time
let finished = vecmax(v(finish_level)) gt 0.3
print finished
.endc
.end
