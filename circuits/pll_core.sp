* =============================================================================
* pll_core.sp: analog top level of the receive clock PLL
* =============================================================================

.subckt pll_core vdd vss ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_out
+ band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4
+ mod0 mod1 mod2 mod3 mod4 pfd_en preset0 preset1 bias_start

* bias and presets
xbias     vdd vss vcm vtap_hi vtap_lo ib_pump ib_tune ib_ring bias

* phase detector and pump
xpfd      vdd vss ref_in div_out pfd_en up upb dn dnb pfd
xpump     vdd vss up upb dn dnb ib_pump vcm vtap_hi vtap_lo
+         trim0 trim1 trim2 trim3 trim4 preset0 preset1 ctrl_p ctrl_n pump
xfilter   vss ctrl_p ctrl_n filter

* oscillator
xtune     vdd vss ctrl_p ctrl_n ib_tune itune_p itune_n tune_vi
xring     vdd vss itune_p itune_n ib_ring band0 band1 band2 band3 band4
+         p0 p1 p2 p3 p4 p5 p6 p7 bias_start ring

* phase buffers
xbuf0     vdd vss p0 p4 ph0 ph4 phase_buffer
xbuf1     vdd vss p1 p5 ph1 ph5 phase_buffer
xbuf2     vdd vss p2 p6 ph2 ph6 phase_buffer
xbuf3     vdd vss p3 p7 ph3 ph7 phase_buffer

* divider on ph0, equal dummies on the rest
xdiv      vdd vss ph0 mod0 mod1 mod2 mod3 mod4 div_out divider
xdummy1   vdd vss ph1 div_load
xdummy2   vdd vss ph2 div_load
xdummy3   vdd vss ph3 div_load
xdummy4   vdd vss ph4 div_load
xdummy5   vdd vss ph5 div_load
xdummy6   vdd vss ph6 div_load
xdummy7   vdd vss ph7 div_load

.ends pll_core
