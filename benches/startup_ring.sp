startup_ring: ring at one band from a carried bias state, small charge kicks
* =============================================================================
* startup_ring.sp: ring frequency from a start-up state
* =============================================================================
* band, start (bias_start level, 0 or 1), kick (charge, C), kick_period and
* tstop come from rxpll/startup.py, and state.inc, written beside the deck,
* holds the bias and filter voltages carried over from the start-up run.
.param start=0 kick=0.1f kick_period=2n kick_width=10p edge=10p

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd      vdd       0  {vdd}
vring    vdd_ring  0  {vdd}
vlane    vdd_lane  0  {vdd}
vdiv     vdd_div   0  {vdd}

* -----------------------------------------------------------------------------
* Logic outputs
* -----------------------------------------------------------------------------
.param bit0 = {floor(band/1)  - 2*floor(band/2)}
.param bit1 = {floor(band/2)  - 2*floor(band/4)}
.param bit2 = {floor(band/4)  - 2*floor(band/8)}
.param bit3 = {floor(band/8)  - 2*floor(band/16)}
.param bit4 = {floor(band/16) - 2*floor(band/32)}

vstart   start_code  0           {vdd*start}
rstart   start_code  bias_start  1k
vband0   code0       0           {vdd*bit0}
vband1   code1       0           {vdd*bit1}
vband2   code2       0           {vdd*bit2}
vband3   code3       0           {vdd*bit3}
vband4   code4       0           {vdd*bit4}
rband0   code0       band0       1k
rband1   code1       band1       1k
rband2   code2       band2       1k
rband3   code3       band3       1k
rband4   code4       band4       1k

* -----------------------------------------------------------------------------
* Tune at mid-scale
* -----------------------------------------------------------------------------
rctrl_p  vcm  ctrl_p  {9k*res_scale}
rctrl_n  vcm  ctrl_n  {9k*res_scale}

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
* Run
* -----------------------------------------------------------------------------
* The ring starts at its balance point, where the carried bias leaves it,
* and only a train of small charge kicks from p4 into p0 starts it, as device
* noise would.
.include state.inc
.nodeset v(p0)={vdd/2} v(p1)={vdd/2} v(p2)={vdd/2} v(p3)={vdd/2}
+        v(p4)={vdd/2} v(p5)={vdd/2} v(p6)={vdd/2} v(p7)={vdd/2}
ikick    p4  p0  pulse(0 {kick/(kick_width+edge)} {edge} {edge} {edge} {kick_width} {kick_period})

* rshunt is that of startup.sp.
.options method=trap rshunt=1e12
.tran 2p {tstop} 0 2p

.control
run
wrdata waves.txt v(ph0) v(ph4)
let tail_gate_start = v(xring.tail_gate)[0]
let load_gate_start = v(xring.load_gate)[0]
print tail_gate_start load_gate_start
let last_time = time[length(time)-1]
print last_time
quit
.endc
.end
