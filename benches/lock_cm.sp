lock_cm: control common mode that the pump's CMFB settles to in lock
* =============================================================================
* lock_cm.sp: pump and filter in lock, common-mode drift from a start
* =============================================================================

* run settings
* ref and fb run at the reference rate with fb lagging by lag.  The filter
* starts at ctrl_cm with tune across it; the drift of the common mode from two
* starts gives the level where it stops.
.param tune=0 ctrl_cm={vdd/2} lag=0 tref=4n cycles=10 tmax=2p first=1.5n
.param tstop={first+cycles*tref}

* supplies
vdd      vdd      0 {vdd}

* bias, with the ring's and tune loads on its outputs
xbias    vdd 0 vcm vtap_hi vtap_lo ib_pump ib_tune ib_ring bias
Nn_ring  ib_ring ib_ring 0 0 nmos_lvt nfin=4 l=40n      $ stands for the ring's bias mirror input

* clock and enable drivers
* 30 ps edges through 100 Ohm into inverters sized as the core's own inputs
vref_src ref_src 0 pulse({vdd} 0 {first} 30p 30p {tref/2-30p} {tref})
vfb_src  fb_src  0 pulse({vdd} 0 {first+lag} 30p 30p {tref/2-30p} {tref})
ven_src  en_src  0 pulse({vdd} 0 0.5n 30p 30p 1 2)
Rref     ref_src ref_gate 100
Rfb      fb_src  fb_gate  100
Ren      en_src  en_gate  100
Nn_ref   ref    ref_gate 0   0   nmos_lvt nfin=6 l=20n   $ drives the PFD's clock input like the reference buffer
Np_ref   ref    ref_gate vdd vdd pmos_lvt nfin=6 l=20n   $ matches Nn_ref
Nn_fb    fb     fb_gate  0   0   nmos_lvt nfin=6 l=20n   $ same as the reference, so only lag parts them
Np_fb    fb     fb_gate  vdd vdd pmos_lvt nfin=6 l=20n   $ matches Nn_fb
Nn_en    pfd_en en_gate  0   0   nmos_lvt nfin=2 l=20n   $ enable is static after its edge
Np_en    pfd_en en_gate  vdd vdd pmos_lvt nfin=2 l=20n   $ matches Nn_en
cw_ref   ref    0 {0.15f*wire_scale}
cw_fb    fb     0 {0.15f*wire_scale}
cw_en    pfd_en 0 {0.15f*wire_scale}

* PFD, pump at mid-scale trim, filter and the tune V-to-I that it drives
xpfd     vdd 0 ref fb pfd_en up upb dn dnb pfd
xpump    vdd 0 up upb dn dnb ib_pump vcm vtap_hi vtap_lo
+        0 0 0 0 vdd 0 0 ctrl_p ctrl_n pump
xfilter  0 ctrl_p ctrl_n filter
xtune    vdd 0 ctrl_p ctrl_n ib_tune itune_p itune_n tune_vi
Nn_fast  itune_p itune_p 0 0 nmos_lvt nfin=16 l=40n     $ the ring's diode on itune_p
Nn_slow  itune_n itune_n 0 0 nmos_lvt nfin=16 l=40n     $ the ring's diode on itune_n

* filter start
.ic v(ctrl_p)={ctrl_cm+tune/2} v(ctrl_n)={ctrl_cm-tune/2}
.ic v(xfilter.zero_p)={ctrl_cm+tune/2} v(xfilter.zero_n)={ctrl_cm-tune/2}
.options rshunt=1e10

.tran {tmax} {tstop} 0 {tmax}

.control
option method=trap
save v(ctrl_p) v(ctrl_n) v(xfilter.zero_p) v(xfilter.zero_n)
run
let last_time = time[length(time)-1]
print last_time
set wr_singlescale
wrdata filter.dat v(ctrl_p) v(ctrl_n) v(xfilter.zero_p) v(xfilter.zero_n)
.endc
