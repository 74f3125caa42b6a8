spacing: ring, phase buffers and their loads, divider on ph0, eight phases
* =============================================================================
* spacing.sp: eight phase crossings of the loaded ring at one band and tune
* =============================================================================
* band, tune, n (divider modulus), kick, step, tstop and tstart come from
* rxpll/spacing.py.
.param step=2p tstart=0

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd      vdd       0  {vdd}
vring    vdd_ring  0  {vdd}
vlane    vdd_lane  0  {vdd}
vdiv     vdd_div   0  {vdd}

* -----------------------------------------------------------------------------
* Band code and modulus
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

.param nbit0 = {floor(n/1)  - 2*floor(n/2)}
.param nbit1 = {floor(n/2)  - 2*floor(n/4)}
.param nbit2 = {floor(n/4)  - 2*floor(n/8)}
.param nbit3 = {floor(n/8)  - 2*floor(n/16)}
.param nbit4 = {floor(n/16) - 2*floor(n/32)}

vmod0    mcode0  0     {vdd*nbit0}
vmod1    mcode1  0     {vdd*nbit1}
vmod2    mcode2  0     {vdd*nbit2}
vmod3    mcode3  0     {vdd*nbit3}
vmod4    mcode4  0     {vdd*nbit4}
rmod0    mcode0  mod0  1k
rmod1    mcode1  mod1  1k
rmod2    mcode2  mod2  1k
rmod3    mcode3  mod3  1k
rmod4    mcode4  mod4  1k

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

* divider on ph0, as in the core, and its PFD input
xdiv     vdd_div   0  ph0  mod0  mod1  mod2  mod3  mod4  div_out  divider
Npl      fb_in  div_out  vdd_div  vdd_div  pmos_lvt  nfin=2  l=20n   $ the PFD's fb input inverter
Nnl      fb_in  div_out  0        0        nmos_lvt  nfin=2  l=20n   $ the PFD's fb input inverter
cfb      fb_in  0  {0.15f*wire_scale}

xdummy1  vdd_div   0  ph1  div_load
xdummy2  vdd_div   0  ph2  div_load
xdummy3  vdd_div   0  ph3  div_load
xdummy4  vdd_div   0  ph4  div_load
xdummy5  vdd_div   0  ph5  div_load
xdummy6  vdd_div   0  ph6  div_load
xdummy7  vdd_div   0  ph7  div_load

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The ring starts from a differential kick of 2 x kick on stage 0, as in the
* ring bench.
.nodeset v(p0)={vdd/2} v(p1)={vdd/2} v(p2)={vdd/2} v(p3)={vdd/2}
+        v(p4)={vdd/2} v(p5)={vdd/2} v(p6)={vdd/2} v(p7)={vdd/2}
.ic v(p0)={vdd/2+kick} v(p4)={vdd/2-kick}

.options method=trap rshunt=1e10
.tran {step} {tstop} {tstart} {step}

.control
run
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
let last_time = time[length(time)-1]
print last_time
quit
.endc
.end
