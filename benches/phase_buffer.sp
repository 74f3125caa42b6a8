phase buffer: one pair from the ring's measured swing into its loads
* =============================================================================
* phase_buffer.sp: one phase buffer into lane and divider loads
* =============================================================================
* freq, swing (differential, peak to peak), vcm_ring, edge (0 to 100%),
* rsource, skew_in and tstop come from rxpll/buffer.py.

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Only vdd feeds the buffer, so its current is the buffer's power. The lane
* receivers and the divider inputs draw from their own sources.
vdd     vdd       0  {vdd}
vlane   vdd_lane  0  {vdd}
vdiv    vdd_div   0  {vdd}

* -----------------------------------------------------------------------------
* Ring node source
* -----------------------------------------------------------------------------
* Both sides start at vdd/2, where the ring bench starts its nodes, so the
* self-bias has to follow the ring's mean as it does in the ring. rsource is the ring stage's output
* resistance at this corner, measured from the ring, so it is not scaled by
* res_scale.
.param period = {1/freq}
.param low    = {vcm_ring-swing/4}
.param high   = {vcm_ring+swing/4}
.param t1     = {edge/2}
.param t2     = {period/2-edge/2}
.param t3     = {period/2+edge/2}
.param t4     = {period-edge/2}
.param t5     = {period+edge/2}

vsrc_p   src_p   0  pwl(0 {vdd/2} {t1} {high} {t2} {high} {t3} {low}  {t4} {low}  {t5} {high}) r={t1}
vsrc_n   src_n   0  pwl(0 {vdd/2} {t1} {low}  {t2} {low}  {t3} {high} {t4} {high} {t5} {low})  r={t1} td={skew_in}
rsrc_p   src_p   ring_p  {rsource}
rsrc_n   src_n   ring_n  {rsource}
cw_ringp ring_p  0       {0.15f*wire_scale}
cw_ringn ring_n  0       {0.15f*wire_scale}

* -----------------------------------------------------------------------------
* Buffer and loads
* -----------------------------------------------------------------------------
* Each phase drives its lane and one divider input, as in the core, where ph0
* feeds the divider and the other phases an equal dummy.
xbuffer  vdd       0  ring_p  ring_n  ph_p  ph_n  phase_buffer
xlane_p  vdd_lane  0  ph_p    lane_load
xlane_n  vdd_lane  0  ph_n    lane_load
xdiv_p   vdd_div   0  ph_p    div_load
xdiv_n   vdd_div   0  ph_n    div_load

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.options method=trap
.tran 0.5p {tstop} 0 1p

.control
run
let supply = -i(vdd)
wrdata waves.txt v(ring_p) v(ring_n) v(ph_p) v(ph_n) supply v(xbuffer.a_p) v(xbuffer.a_n)
let last_time = time[length(time)-1]
print last_time
.endc
.end
