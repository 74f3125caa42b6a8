pfd bench: pulse widths, reset pulse and net charge against phase offset
* =============================================================================
* pfd.sp: PFD and pump response to the ref-to-fb offset
* =============================================================================

.options method=trap

* The operating point at ss and -40 C does not converge with the default gmin.
.options gmin=1e-13

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* One reference cycle per offset (fb later than ref when positive). The first
* cycle only brings the flip-flops out of reset. tune is the differential
* control voltage that the filter starts from.

.param tune=0
.param offset0=0p offset1=-100p offset2=-30p offset3=-10p offset4=-3p offset5=0p offset6=3p offset7=10p offset8=30p offset9=100p

vdd      vdd      0 {vdd}
vdd_core vdd_core 0 {vdd}

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

xbias   vdd 0 vcm vtap_hi vtap_lo ib_pump ib_tune ib_ring bias
Nn_tune ib_tune ib_tune 0 0 nmos_lvt nfin=4 l=40n
Nn_ring ib_ring ib_ring 0 0 nmos_lvt nfin=4 l=40n

* -----------------------------------------------------------------------------
* Clock and enable drivers
* -----------------------------------------------------------------------------
* 30 ps edges through 100 Ohm into INVx2-sized inverters. The PFD acts on
* the rising edge at its input, which is the falling edge of each source.

vref_src ref_src 0 pulse({vdd} 0 1.5n 30p 30p 1.97n 4n)
vfb_src  fb_src  0 pwl(
+ 0 {vdd}
+ {1.5e-9+offset0} {vdd} {1.5e-9+offset0+30.0e-12} 0 {1.5e-9+offset0+2.0e-9} 0 {1.5e-9+offset0+2.03e-9} {vdd}
+ {5.5e-9+offset1} {vdd} {5.5e-9+offset1+30.0e-12} 0 {5.5e-9+offset1+2.0e-9} 0 {5.5e-9+offset1+2.03e-9} {vdd}
+ {9.5e-9+offset2} {vdd} {9.5e-9+offset2+30.0e-12} 0 {9.5e-9+offset2+2.0e-9} 0 {9.5e-9+offset2+2.03e-9} {vdd}
+ {13.5e-9+offset3} {vdd} {13.5e-9+offset3+30.0e-12} 0 {13.5e-9+offset3+2.0e-9} 0 {13.5e-9+offset3+2.03e-9} {vdd}
+ {17.5e-9+offset4} {vdd} {17.5e-9+offset4+30.0e-12} 0 {17.5e-9+offset4+2.0e-9} 0 {17.5e-9+offset4+2.03e-9} {vdd}
+ {21.5e-9+offset5} {vdd} {21.5e-9+offset5+30.0e-12} 0 {21.5e-9+offset5+2.0e-9} 0 {21.5e-9+offset5+2.03e-9} {vdd}
+ {25.5e-9+offset6} {vdd} {25.5e-9+offset6+30.0e-12} 0 {25.5e-9+offset6+2.0e-9} 0 {25.5e-9+offset6+2.03e-9} {vdd}
+ {29.5e-9+offset7} {vdd} {29.5e-9+offset7+30.0e-12} 0 {29.5e-9+offset7+2.0e-9} 0 {29.5e-9+offset7+2.03e-9} {vdd}
+ {33.5e-9+offset8} {vdd} {33.5e-9+offset8+30.0e-12} 0 {33.5e-9+offset8+2.0e-9} 0 {33.5e-9+offset8+2.03e-9} {vdd}
+ {37.5e-9+offset9} {vdd} {37.5e-9+offset9+30.0e-12} 0 {37.5e-9+offset9+2.0e-9} 0 {37.5e-9+offset9+2.03e-9} {vdd})
Rref     ref_src ref_gate 100
Rfb      fb_src  fb_gate  100
Nn_ref   ref ref_gate 0   0   nmos_lvt nfin=6 l=20n
Np_ref   ref ref_gate vdd vdd pmos_lvt nfin=6 l=20n
Nn_fb    fb  fb_gate  0   0   nmos_lvt nfin=6 l=20n
Np_fb    fb  fb_gate  vdd vdd pmos_lvt nfin=6 l=20n

ven_src  en_src 0 pulse({vdd} 0 0.5n 30p 30p 1u 2u)
Ren      en_src en_gate 100
Nn_en    pfd_en en_gate 0   0   nmos_lvt nfin=2 l=20n
Np_en    pfd_en en_gate vdd vdd pmos_lvt nfin=2 l=20n

* -----------------------------------------------------------------------------
* PFD, pump at mid-scale trim, filter
* -----------------------------------------------------------------------------
* vmeter_p and vmeter_n measure the current into each side of the filter.

xpfd     vdd_core 0 ref fb pfd_en up upb dn dnb pfd
xpump    vdd_core 0 up upb dn dnb ib_pump vcm vtap_hi vtap_lo
+        0 0 0 0 vdd 0 0 pump_p pump_n pump
vmeter_p pump_p ctrl_p 0
vmeter_n pump_n ctrl_n 0
xfilter  0 ctrl_p ctrl_n filter

.ic v(ctrl_p)={vdd/2+tune/2} v(ctrl_n)={vdd/2-tune/2}
+   v(xfilter.zero_p)={vdd/2+tune/2} v(xfilter.zero_n)={vdd/2-tune/2}

.control
option numdgt=10
tran 1p 41.5n
wrdata pfd.txt v(up) v(dn) i(vmeter_p) i(vmeter_n) i(vdd_core) v(ctrl_p) v(ctrl_n) v(vcm)
let last_time = time[length(time)-1]
print last_time
.endc
