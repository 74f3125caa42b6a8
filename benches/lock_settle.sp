lock_settle: settling run, transistor PFD, pump and filter, behavioural oscillator
* =============================================================================
* lock_settle.sp: loop released 20 ps off lock, behavioural oscillator
* =============================================================================

* run settings
* The oscillator runs at N fref when ctrl_p - ctrl_n equals tune, and moves
* kvco Hz a volt from there.  The filter starts at tune across it and ctrl_cm
* under it.
.param tune=0 kvco=2e9 ctrl_cm={vdd/2} step_ps=20 ndiv=16 fref=250e6 cycles=40 tmax=2p
.param first=1.5n
.param tstop={first+(cycles+0.25)/fref}
.param sharp=20

* bench drivers
.subckt drive vdd vss in out
Np1 mid in  vdd vdd pmos_lvt nfin=3 l=20n
Nn1 mid in  vss vss nmos_lvt nfin=3 l=20n
Np2 out mid vdd vdd pmos_lvt nfin=6 l=20n
Nn2 out mid vss vss nmos_lvt nfin=6 l=20n
cw1 mid vss {0.15f*wire_scale}
cw2 out vss {0.15f*wire_scale}
.ends drive

* supplies
vdd      vdd      0 {vdd}

* -----------------------------------------------------------------------------
* Reference and divided oscillator
* -----------------------------------------------------------------------------
* The reference is a 70 ps ramp centred on each period and the divided
* oscillator a tanh edge of the same 10-90% time, each behind 50 Ohm and two
* drivers, so only the oscillator's delay parts them at the PFD.  Node delay
* holds the oscillator's lag (ps) behind the reference grid.  The step cap is
* kept at 2 ps, because at 5 ps the run stops with a time step too small at
* the reference driver's input, as the whole deck does at 4 ps.

vref     ref_src  0 pulse(0 {vdd} {first-35p} 70p 70p {0.5/fref-70p} {1/fref})
rref     ref_src  ref_rs 50
cw_ref   ref_rs   0 {0.15f*wire_scale}
xref     vdd 0 ref_rs ref_in0 drive
xrefb    vdd 0 ref_in0 ref_in drive

bfb      fb_src   0 v = {vdd}*0.5*(1+tanh(sharp*sin(2*pi*fref*(time-first-v(delay)*1e-12))))
rfb      fb_src   fb_rs 50
cw_fb    fb_rs    0 {0.15f*wire_scale}
xfb      vdd 0 fb_rs fb_in0 drive
xfbb     vdd 0 fb_in0 fb drive

* oscillator phase, 1 pF turning amperes into ps per second
bphase   0 delay i = {-kvco/(ndiv*fref)}*(v(ctrl_p)-v(ctrl_n)-{tune})
cphase   delay 0 1p

* loop release, a reference period ahead of the first edge
ven      en_src   0 pwl(0 0 {first-1/fref} 0 {first-1/fref+20p} {vdd})
xen      vdd 0 en_src pfd_en drive

* -----------------------------------------------------------------------------
* Bias, PFD, pump at mid-scale trim and filter
* -----------------------------------------------------------------------------

xbias    vdd 0 vcm vtap_hi vtap_lo ib_pump ib_tune ib_ring bias
Nn_ring  ib_ring ib_ring 0 0 nmos_lvt nfin=4 l=40n      $ stands for the ring's bias mirror input

xpfd     vdd 0 ref_in fb pfd_en up upb dn dnb pfd
xpump    vdd 0 up upb dn dnb ib_pump vcm vtap_hi vtap_lo
+        0 0 0 0 vdd 0 0 ctrl_p ctrl_n pump
xfilter  0 ctrl_p ctrl_n filter
xtune    vdd 0 ctrl_p ctrl_n ib_tune itune_p itune_n tune_vi
Nn_fast  itune_p itune_p 0 0 nmos_lvt nfin=16 l=40n     $ the ring's diode on itune_p
Nn_slow  itune_n itune_n 0 0 nmos_lvt nfin=16 l=40n     $ the ring's diode on itune_n

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.ic v(ctrl_p)={ctrl_cm+tune/2} v(ctrl_n)={ctrl_cm-tune/2}
.ic v(xfilter.zero_p)={ctrl_cm+tune/2} v(xfilter.zero_n)={ctrl_cm-tune/2}
.ic v(delay)={step_ps}
.options rshunt=1e10

.tran {tmax} {tstop} 0 {tmax}

.control
option method=trap
save v(ref_in) v(fb) v(delay) v(ctrl_p) v(ctrl_n) v(xfilter.zero_p) v(xfilter.zero_n)
run
let last_time = time[length(time)-1]
print last_time
set wr_singlescale
wrdata settle.dat v(ref_in) v(fb) v(delay)
wrdata filter.dat v(ctrl_p) v(ctrl_n) v(xfilter.zero_p) v(xfilter.zero_n)
.endc
