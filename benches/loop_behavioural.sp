loop_behavioural: ideal-block charge-pump loop, N = 16
* =============================================================================
* loop_behavioural.sp: ideal-block loop released 20 ps off lock
* =============================================================================

* loop values
.param fref=250e6 ndiv=16 kvco=1.3e9 icp=44.8e-6 r_base=9k c1_base=8.5p c2_base=0.35p
.param rfilt={r_base*res_scale} c1filt={c1_base*cap_scale} c2filt={c2_base*cap_scale}
.param step_ps=20 cycles=40 first_edge=1n
.param tstop={first_edge+(cycles-0.25)/fref}

* edge shapes
* Clocks are tanh-shaped sines of about 10 ps 10-90% on a 1 V logic swing,
* and every gate and pump edge takes a few ps, so that trap at 1 ps resolves
* each edge and the pump widths carry no time-step jitter.
.param sharp_ref=140 sharp_out=9 gate_g=1m
.func logic(x) {0.5*(1+tanh(10*(x-0.5)))}

* -----------------------------------------------------------------------------
* Reference and divided oscillator
* -----------------------------------------------------------------------------
* Node delay holds how far (ps) the oscillator's edges lag the ideal grid, so
* that the fb edge of cycle k falls where time - delay = first_edge + k/fref.

bref   ref 0 v = 0.5*(1+tanh(sharp_ref*sin(2*pi*fref*(time-first_edge))))
bfb    fb  0 v = 0.5*(1+tanh(sharp_ref*sin(2*pi*fref*(time-first_edge-v(delay)*1e-12))))
bout   out 0 v = 0.5*(1+tanh(sharp_out*sin(2*pi*ndiv*fref*(time-first_edge-v(delay)*1e-12))))

* oscillator phase, 1 pF turning amperes into ps per second
bphase 0 delay i = {-kvco/(ndiv*fref)}*(v(ctrl_p)-v(ctrl_n))
cphase delay 0 1p

* -----------------------------------------------------------------------------
* Tri-state phase detector
* -----------------------------------------------------------------------------
* Each flip-flop is set by the short pulse of its input against a 10 ps copy
* of itself, and both are cleared by their AND through a 20 ps delay.  The
* cubic term makes each one bistable, so that a partial set or clear still
* ends on a rail.

rref_late  ref ref_late 1k
cref_late  ref_late 0 10f
rfb_late   fb fb_late 1k
cfb_late   fb_late 0 10f

bup    0 up i = gate_g*(logic(v(ref))*(1-logic(v(ref_late)))*(1-v(up)) - logic(v(clear))*v(up)
+               + 4*v(up)*(1-v(up))*(v(up)-0.5))
cup    up 0 2f
bdn    0 dn i = gate_g*(logic(v(fb))*(1-logic(v(fb_late)))*(1-v(dn)) - logic(v(clear))*v(dn)
+               + 4*v(dn)*(1-v(dn))*(v(dn)-0.5))
cdn    dn 0 2f

band   both 0 v = v(up)*v(dn)
rclear both clear 1k
cclear clear 0 20f

* -----------------------------------------------------------------------------
* Pump and filter
* -----------------------------------------------------------------------------

bpump_p 0 ctrl_p i = icp*(v(up)-v(dn))
bpump_n 0 ctrl_n i = icp*(v(dn)-v(up))

rfilt_p ctrl_p mid_p {rfilt}
c1_p    mid_p  0     {c1filt}
c2_p    ctrl_p 0     {c2filt}
rfilt_n ctrl_n mid_n {rfilt}
c1_n    mid_n  0     {c1filt}
c2_n    ctrl_n 0     {c2filt}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.ic v(delay)={step_ps} v(ctrl_p)=0 v(ctrl_n)=0 v(mid_p)=0 v(mid_n)=0
.ic v(up)=0 v(dn)=0 v(clear)=0 v(ref_late)=0 v(fb_late)=0
.tran 1p {tstop} 0 1p uic

.control
option method=trap
run
let last_time = time[length(time)-1]
print last_time
wrdata loop_behavioural.dat v(ref) v(fb) v(out) v(delay)
.endc
