noise_isf: ring with its buffers and loads, charge kicks into stage 0
* =============================================================================
* noise_isf.sp: ring impulse sensitivity from charge kicks
* =============================================================================
* band, tune, kick, step and tstop come from rxpll/noise.py, and kicks.inc,
* written beside the deck, holds the stimulus: the kick source (a current PWL
* from p4 into p0, so that each kick adds charge to p0 and takes as much from
* p4), or for the cross-check a seeded noise current across every stage's
* output pair.
.param step=2p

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

* start-up switches off
vstart   start_code  0           0
rstart   start_code  bias_start  1k

* -----------------------------------------------------------------------------
* Tune
* -----------------------------------------------------------------------------
vctrl_p  tune_p  0       {vdd/2+tune/2}
vctrl_n  tune_n  0       {vdd/2-tune/2}
rctrl_p  tune_p  ctrl_p  {9k*res_scale}
rctrl_n  tune_n  ctrl_n  {9k*res_scale}

* -----------------------------------------------------------------------------
* Bias, V-to-I and ring
* -----------------------------------------------------------------------------
xbias    vdd       0  vcm     vtap_hi  vtap_lo  ib_pump  ib_tune  ib_ring  bias
npump    ib_pump   ib_pump    0        0        nmos_lvt  nfin=4  l=40n
xtune    vdd_ring  0  ctrl_p  ctrl_n   ib_tune  itune_p  itune_n  tune_vi
xring    vdd_ring  0  itune_p itune_n  ib_ring  band0  band1  band2  band3  band4
+        p0  p1  p2  p3  p4  p5  p6  p7  bias_start  ring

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

xdiv0    vdd_div   0  ph0  div_load
xdiv1    vdd_div   0  ph1  div_load
xdiv2    vdd_div   0  ph2  div_load
xdiv3    vdd_div   0  ph3  div_load
xdiv4    vdd_div   0  ph4  div_load
xdiv5    vdd_div   0  ph5  div_load
xdiv6    vdd_div   0  ph6  div_load
xdiv7    vdd_div   0  ph7  div_load

* -----------------------------------------------------------------------------
* Charge kicks or seeded noise
* -----------------------------------------------------------------------------
.include kicks.inc

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.nodeset v(p0)={vdd/2} v(p1)={vdd/2} v(p2)={vdd/2} v(p3)={vdd/2}
+        v(p4)={vdd/2} v(p5)={vdd/2} v(p6)={vdd/2} v(p7)={vdd/2}
.ic v(p0)={vdd/2+kick} v(p4)={vdd/2-kick}

.options method=trap rshunt=1e10
.tran {step} {tstop} 0 {step}

.control
run
wrdata waves.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xring.tail_gate) v(xring.load_gate) v(itune_p) v(itune_n) v(ph0)
let last_time = time[length(time)-1]
print last_time
quit
.endc
.end
