ring_preset: one band at a tune preset, taps through the pump's switches
* =============================================================================
* ring_preset.sp: ring frequency at a tune preset from the bias taps
* =============================================================================
* band, preset (2 for tune low, 3 for tune high), kick and tstop come from
* rxpll/ring_hold.py.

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
* Pump controls
* -----------------------------------------------------------------------------
* UP and DN idle, pump code at mid-scale, preset[1:0] from the preset code.
.param preset_bit0 = {preset - 2*floor(preset/2)}
.param preset_bit1 = {floor(preset/2) - 2*floor(preset/4)}

vup      up_level      0  0
vupb     upb_level     0  {vdd}
vdn      dn_level      0  0
vdnb     dnb_level     0  {vdd}
vtrim0   trim0_level   0  0
vtrim1   trim1_level   0  0
vtrim2   trim2_level   0  0
vtrim3   trim3_level   0  0
vtrim4   trim4_level   0  {vdd}
vpreset0 preset0_level 0  {vdd*preset_bit0}
vpreset1 preset1_level 0  {vdd*preset_bit1}
rup      up_level      up       1k
rupb     upb_level     upb      1k
rdn      dn_level      dn       1k
rdnb     dnb_level     dnb      1k
rtrim0   trim0_level   trim0    1k
rtrim1   trim1_level   trim1    1k
rtrim2   trim2_level   trim2    1k
rtrim3   trim3_level   trim3    1k
rtrim4   trim4_level   trim4    1k
rpreset0 preset0_level preset0  1k
rpreset1 preset1_level preset1  1k

* -----------------------------------------------------------------------------
* Bias, pump, filter, V-to-I and ring
* -----------------------------------------------------------------------------
xbias    vdd       0  vcm     vtap_hi  vtap_lo  ib_pump  ib_tune  ib_ring  bias
xpump    vdd       0  up  upb  dn  dnb  ib_pump  vcm  vtap_hi  vtap_lo
+        trim0  trim1  trim2  trim3  trim4  preset0  preset1  ctrl_p  ctrl_n  pump
xfilter  0  ctrl_p  ctrl_n  filter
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
* The control pair needs no .ic. The run starts from the operating point,
* where the filter capacitors are open, so ctrl_p and ctrl_n start at the
* settled preset level rather than behind the 0.2 us time constant of the taps
* and the filter. tune_start_v and tune_v show that they stay there.
.nodeset v(p0)={vdd/2} v(p1)={vdd/2} v(p2)={vdd/2} v(p3)={vdd/2}
+        v(p4)={vdd/2} v(p5)={vdd/2} v(p6)={vdd/2} v(p7)={vdd/2}
.ic v(p0)={vdd/2+kick} v(p4)={vdd/2-kick}

.options method=trap rshunt=1e10
.tran 1p {tstop} 0 1p
.meas tran tune_start_v find par('v(ctrl_p)-v(ctrl_n)') at=1p
.meas tran tune_v       avg  par('v(ctrl_p)-v(ctrl_n)') from={tstop/2} to={tstop}
.meas tran ctrl_cm_v    avg  par('(v(ctrl_p)+v(ctrl_n))/2') from={tstop/2} to={tstop}

* In batch mode ngspice runs the netlist's analysis again after the control
* block when the deck holds a .meas line, so the block ends with quit.
.control
run
wrdata waves.txt v(ph0) v(ph4)
let last_time = time[length(time)-1]
print last_time
quit
.endc
.end
