noise_edges: reference, feedback and divider input gates at their switching points
* =============================================================================
* noise_edges.sp: edge noise of the PFD input buffers and divider clock input
* =============================================================================
* Each source is swept until the first gate behind it sits at vdd/2, and the
* noise of that gate's output is read there. A short transient with 20 ps
* edges through the same 50 Ohm gives the slew at each node. The divider's
* later stages are dynamic and have no operating point on an edge, so only
* its clock input stage is read.

vdd      vdd      0 {vdd}

* -----------------------------------------------------------------------------
* Sources through 50 Ohm
* -----------------------------------------------------------------------------
vref     ref_src  0  dc 0  ac 1  pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
rref     ref_src  ref  50
vfb      fb_src   0  dc 0  ac 1  pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
rfb      fb_src   fb   50
vclk     clk_src  0  dc 0  ac 1  pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
rclk     clk_src  clk  50
* pfd_en low holds both flip-flops in reset, so that no latch turns
* metastable while its clock input sits at vdd/2. Their clock gates still
* load the input buffers. In the transient pfd_en rises before the first
* edges, which reach ref and fb together, so UP and DN last for the reset
* pulse alone.
ven      pfd_en   0  dc 0  pulse(0 {vdd} 0.1n 20p 20p 10n 20n)

* -----------------------------------------------------------------------------
* PFD and divider clock input
* -----------------------------------------------------------------------------
* div_load holds the divider's clock input stage and its gate load, without
* the dynamic cells, whose operating point fails in a sweep.
xpfd     vdd 0 ref fb pfd_en up upb dn dnb pfd
xclock   vdd 0 clk div_load

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.options method=trap rshunt=1e10
.csparam mid={vdd/2}
.csparam supply={vdd}

.control
set filetype=ascii
tran 1p 1.5n
* meas deriv fails in a control block, so the slopes are vectors first
let slope_ref = deriv(v(xpfd.ref_b))
let slope_fb = deriv(v(xpfd.fb_b))
let slope_clk = deriv(v(xclock.ckb))
meas tran slew_ref find slope_ref when v(xpfd.ref_b)=mid fall=1
meas tran slew_fb find slope_fb when v(xpfd.fb_b)=mid fall=1
meas tran slew_clk find slope_clk when v(xclock.ckb)=mid fall=1
meas tran reset_up trig v(up) val=mid rise=1 targ v(up) val=mid fall=1
meas tran reset_dn trig v(dn) val=mid rise=1 targ v(dn) val=mid fall=1
print slew_ref slew_fb slew_clk reset_up reset_dn

dc vref 0 $&supply 0.5m
meas dc trip_ref when v(xpfd.ref_b)=mid
alter vref dc = $&trip_ref
noise v(xpfd.ref_b) vref dec 8 1e3 1e12 1
setplot noise1
write edge_ref.raw

dc vfb 0 $&supply 0.5m
meas dc trip_fb when v(xpfd.fb_b)=mid
alter vfb dc = $&trip_fb
noise v(xpfd.fb_b) vfb dec 8 1e3 1e12 1
setplot noise3
write edge_fb.raw

dc vclk 0 $&supply 0.5m
meas dc trip_clk when v(xclock.ckb)=mid
alter vclk dc = $&trip_clk
noise v(xclock.ckb) vclk dec 8 1e3 1e12 1
setplot noise5
write edge_clk.raw
quit
.endc
.end
