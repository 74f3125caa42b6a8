phase buffer: one pair from a ring-like source into its loads
* =============================================================================
* phase_buffer.sp: one phase buffer into lane and divider loads
* =============================================================================
* freq, swing (differential, peak to peak), vcm_ring, edge and skew_in come
* from rxpll/buffer.py.

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Only vdd feeds the buffer, so its current is the buffer's power. The lane
* receivers and the divider inputs draw from their own sources.
vdd     vdd       0  {vdd}
vlane   vdd_lane  0  {vdd}
vdiv    vdd_div   0  {vdd}

* -----------------------------------------------------------------------------
* Ring-like source
* -----------------------------------------------------------------------------
.param period = {1/freq}
.param low    = {vcm_ring-swing/4}
.param high   = {vcm_ring+swing/4}

vsrc_p   src_p   0       pulse({low}  {high} {period/2-edge/2}         {edge} {edge} {period/2-edge} {period})
vsrc_n   src_n   0       pulse({high} {low}  {period/2-edge/2+skew_in} {edge} {edge} {period/2-edge} {period})
rsrc_p   src_p   ring_p  1k
rsrc_n   src_n   ring_n  1k
cring_p  ring_p  0       5f
cring_n  ring_n  0       5f

* -----------------------------------------------------------------------------
* Buffer and loads
* -----------------------------------------------------------------------------
xbuffer  vdd       0  ring_p  ring_n  ph_p  ph_n  phase_buffer
xlane_p  vdd_lane  0  ph_p    lane_load
xlane_n  vdd_lane  0  ph_n    lane_load
xdiv_p   vdd_div   0  ph_p    div_load
xdiv_n   vdd_div   0  ph_n    div_load

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.options method=trap
.control
tran 0.5p 12n 0 1p
let supply = -i(vdd)
wrdata waves.txt v(ring_p) v(ring_n) v(ph_p) v(ph_n) supply v(xbuffer.a_p)
let last_time = time[length(time)-1]
print last_time
.endc
.end
