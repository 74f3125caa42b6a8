* lock: whole transistor PLL at N = 16, released near lock
* =============================================================================
* lock.sp: closed loop on transistors, 40 reference cycles
* =============================================================================

* run settings
.param band=0 tune=0 ref_delay=0 release=12n cycles=40 tref=4n tmax=1p
.param settle=release
.param tstop={release+cycles*tref}
.param ctrl_cm={vdd/2}
.param ctrl_p0={ctrl_cm+tune/2} ctrl_n0={ctrl_cm-tune/2}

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
vlane    vdd_lane 0 {vdd}

* reference through a real driver
vref     ref_src  0 pulse(0 {vdd} {ref_delay} 20p 20p {tref/2-20p} {tref})
rref     ref_src  ref_rs 50
xref     vdd 0 ref_rs ref_in0 drive
xrefb    vdd 0 ref_in0 ref_in drive

* loop release
ven      en_src   0 pwl(0 0 {release-20p} 0 {release} {vdd})
xen      vdd 0 en_src pfd_en drive

* static codes, N = 16, pump code at mid-scale, loop closed
* The fixed codes are tied to the rails, not to sources of their own.  Such
* a source carries only gate current, which ngspice must converge to abstol
* (1 pA), and at a reference edge that cut the step it could not, so the free
* run stopped with a time step too small at ff.
vb0      b0 0 {vdd*(band-2*floor(band/2))}
vb1      b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2      b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3      b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4      b4 0 {vdd*floor(band/16)}
rb0 b0 band0 1k
rb1 b1 band1 1k
rb2 b2 band2 1k
rb3 b3 band3 1k
rb4 b4 band4 1k

* start-up switches off, through a resistor as the band bits
vstart   start_src 0 0
rstart   start_src bias_start 1k

* pll under test
xcore    vdd 0 ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_out
+        band0 band1 band2 band3 band4 0 0 0 0 vdd
+        0 0 0 0 vdd pfd_en 0 0 bias_start pll_core

* lane loads
xlane0   vdd_lane 0 ph0 lane_load
xlane1   vdd_lane 0 ph1 lane_load
xlane2   vdd_lane 0 ph2 lane_load
xlane3   vdd_lane 0 ph3 lane_load
xlane4   vdd_lane 0 ph4 lane_load
xlane5   vdd_lane 0 ph5 lane_load
xlane6   vdd_lane 0 ph6 lane_load
xlane7   vdd_lane 0 ph7 lane_load

* start on the lock point
* The ring gets a small kick on stage 0 only, so that the buffers' coupling
* capacitors start near the mean of the swing.  rshunt (10 GOhm on every
* node, as in the ring bench) lets the operating point converge with the
* floating plates of the unselected band capacitors.
.nodeset v(xcore.p0)={vdd/2} v(xcore.p1)={vdd/2} v(xcore.p2)={vdd/2} v(xcore.p3)={vdd/2}
+        v(xcore.p4)={vdd/2} v(xcore.p5)={vdd/2} v(xcore.p6)={vdd/2} v(xcore.p7)={vdd/2}
.ic v(xcore.ctrl_p)={ctrl_p0} v(xcore.ctrl_n)={ctrl_n0}
.ic v(xcore.xfilter.zero_p)={ctrl_p0} v(xcore.xfilter.zero_n)={ctrl_n0}
.ic v(xcore.p0)={vdd/2+0.05} v(xcore.p4)={vdd/2-0.05}
.options rshunt=1e10

.tran {tmax} {tstop} 0 {tmax}

.control
option method=trap
save v(ref_in) v(div_out) v(ph0) i(vdd)
save v(xcore.ctrl_p) v(xcore.ctrl_n) v(xcore.xfilter.zero_p) v(xcore.xfilter.zero_n)
run
let last_time = time[length(time)-1]
print last_time
set wr_singlescale
wrdata lock.dat v(ref_in) v(div_out) v(ph0) i(vdd)
wrdata filter.dat v(xcore.ctrl_p) v(xcore.ctrl_n) v(xcore.xfilter.zero_p) v(xcore.xfilter.zero_n)
.endc
