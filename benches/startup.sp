startup: bias and ring filters from a supply ramp, ring at rest
* =============================================================================
* startup.sp: bias and ring filters from a supply ramp to the first count
* =============================================================================
* ramp, release (fall of bias_start), offset (the run's start after
* power-up), tstop and tmax come from rxpll/startup.py, and state.inc, written
* beside the deck, holds the state that a run after the first starts from.
* The ring gets no kick, so it rests at its balance point and the run can
* take long steps.
.param ramp=50n release=2.098u offset=0 tstop=3.2u tmax=5n edge=20p
.param left={max(ramp-offset, 1p)} supply_start={vdd*min(offset/ramp, 1)}

* -----------------------------------------------------------------------------
* Supply ramp
* -----------------------------------------------------------------------------
* Every supply has its own source, as in the ring bench, so that the ring's
* supply is the same at rest here and running in the ring runs.
vdd      vdd       0  pwl(0 {supply_start} {left} {vdd})
vring    vdd_ring  0  pwl(0 {supply_start} {left} {vdd})
vlane    vdd_lane  0  pwl(0 {supply_start} {left} {vdd})
vdiv     vdd_div   0  pwl(0 {supply_start} {left} {vdd})

* -----------------------------------------------------------------------------
* Logic outputs
* -----------------------------------------------------------------------------
* bias_start follows the supply while reset is asserted and falls at release.
* The band register resets to 16, so bit 4 follows the supply and the
* others are low.
vstart   start_code  0           pwl(0 {supply_start} {left} {vdd} {release-offset} {vdd} {release-offset+edge} 0)
rstart   start_code  bias_start  1k
vband    code        0           pwl(0 {supply_start} {left} {vdd})
rband0   0           band0       1k
rband1   0           band1       1k
rband2   0           band2       1k
rband3   0           band3       1k
rband4   code        band4       1k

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
* The first run starts from zero on every node with the supply at 0 V, and
* it takes steps of 20 ps at most, because near 0.2 V of supply the bias
* stops longer steps with a timestep too small. Near 0.37 V the phase
* buffers' cross-coupled pairs resolve and the lane loads' inputs slew at
* about 40 V/ns. Trap fails there at ff even at 15 ps steps, so the deck
* integrates with gear, which still fails at 50 ps.
*
* rshunt gives the floating band plates a path. It is 1 TOhm here, because
* this run starts from zero on every node and carries its state into the
* ring runs. At 1 GOhm the shunts draw 0.28 nA from the tail gate and as
* much from the start-up switch's inner node, 0.45 mV across Rfilter_main,
* which the shorted filter does not see. The other ring decks use 10 GOhm.
.include state.inc
.options method=gear rshunt=1e12
.tran 10p {tstop} 0 {tmax}

.control
save all
run
write ramp.raw
wrdata filters.txt v(xring.tail_gate) v(xring.load_gate) v(ib_ring) v(xring.bias_load) v(vdd) v(bias_start)
let last_time = time[length(time)-1]
print last_time
quit
.endc
.end
