* =============================================================================
* pump.sp: differential current-steering charge pump with CMFB
* =============================================================================

* -----------------------------------------------------------------------------
* Decode gates
* -----------------------------------------------------------------------------
* The nand and nor bring their stack node out so that its wire load stays in
* the pump's wire-load list. Moving the load into the gate reorders the
* solver's matrix and moves the bench figures in their sixth digit.

* minimum devices: static, and it drives only decode and switch gates
.subckt pump_inverter vdd vss a out
Nn_a  out a vss vss nmos_lvt nfin=1 l=20n   $ minimum, drives one gate and a pass device
Np_a  out a vdd vdd pmos_lvt nfin=1 l=20n   $ minimum, static after a preset or trim change
.ends pump_inverter

* minimum devices, stack not widened: it switches only with preset or trim
.subckt pump_nand vdd vss a b out stack
Nn_a  out   a stack vss nmos_lvt nfin=1 l=20n   $ minimum, the slow stack only delays a mode change
Nn_b  stack b vss   vss nmos_lvt nfin=1 l=20n   $ as Nn_a
Np_a  out   a vdd   vdd pmos_lvt nfin=1 l=20n   $ minimum, loads only the next inverter
Np_b  out   b vdd   vdd pmos_lvt nfin=1 l=20n   $ as Np_a
.ends pump_nand

* minimum devices, series pmos not widened: it settles once after a preset change
.subckt pump_nor vdd vss a b out stack
Np_a  stack a vdd   vdd pmos_lvt nfin=1 l=20n   $ minimum, the series pair settles once after a preset change
Np_b  out   b stack vdd pmos_lvt nfin=1 l=20n   $ as Np_a
Nn_a  out   a vss   vss nmos_lvt nfin=1 l=20n   $ minimum, loads only the next inverter
Nn_b  out   b vss   vss nmos_lvt nfin=1 l=20n   $ as Nn_a
.ends pump_nor

.subckt pump vdd vss up upb dn dnb ib_pump vcm vtap_hi vtap_lo
+ trim0 trim1 trim2 trim3 trim4 preset0 preset1 ctrl_p ctrl_n

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* 9.6 uA of the flat mix at 0.14 uA a fin. The sinks run at this density,
* which keeps their saturation voltage under 0.1 V at ss.

Nn_ref1         ib_pump     ib_pump   vss         vss nmos_lvt nfin=14 l=40n m=5    $ 70 fins for 9.6 uA, so that the 7-fin step of 1 uA puts mid-scale near 11 MHz at tt

* -----------------------------------------------------------------------------
* Mode decode
* -----------------------------------------------------------------------------

xpreset0_inv    vdd vss preset0                 preset0_b   pump_inverter
xpreset1_inv    vdd vss preset1                 preset1_b   pump_inverter
xclosed_nor     vdd vss preset0     preset1     closed      closed_s    pump_nor
xclosed_inv     vdd vss closed                  closed_b    pump_inverter
xmid_nand       vdd vss preset0     preset1_b   mid_b       mid_nand_s  pump_nand
xmid_inv        vdd vss mid_b                   mid         pump_inverter
xlow_nand       vdd vss preset1     preset0_b   low_b       low_nand_s  pump_nand
xlow_inv        vdd vss low_b                   low         pump_inverter
xhigh_nand      vdd vss preset1     preset0     high_b      high_nand_s pump_nand
xhigh_inv       vdd vss high_b                  high        pump_inverter

* -----------------------------------------------------------------------------
* Trim gate lines
* -----------------------------------------------------------------------------
* Each line follows the reference gate when its bit is set and the loop is
* closed, and is grounded otherwise. A preset therefore turns the pump off
* so that it cannot fight the preset switches.

Nn_pass_fix     g_fix       closed    ib_pump     vss nmos_lvt nfin=2  l=20n   $ static pass, carries no current
Nn_gnd_fix      g_fix       closed_b  vss         vss nmos_lvt nfin=2  l=20n   $ holds the line off
xen0_nand       vdd vss trim0       closed      en0_b       en0_nand_s  pump_nand
xen0_inv        vdd vss en0_b                   en0         pump_inverter
Nn_pass_b0      g_b0        en0       ib_pump     vss nmos_lvt nfin=2  l=20n   $ static pass, carries no current
Nn_gnd_b0       g_b0        en0_b     vss         vss nmos_lvt nfin=2  l=20n   $ holds the line off
xen1_nand       vdd vss trim1       closed      en1_b       en1_nand_s  pump_nand
xen1_inv        vdd vss en1_b                   en1         pump_inverter
Nn_pass_b1      g_b1        en1       ib_pump     vss nmos_lvt nfin=2  l=20n   $ static pass, carries no current
Nn_gnd_b1       g_b1        en1_b     vss         vss nmos_lvt nfin=2  l=20n   $ holds the line off
xen2_nand       vdd vss trim2       closed      en2_b       en2_nand_s  pump_nand
xen2_inv        vdd vss en2_b                   en2         pump_inverter
Nn_pass_b2      g_b2        en2       ib_pump     vss nmos_lvt nfin=2  l=20n   $ static pass, carries no current
Nn_gnd_b2       g_b2        en2_b     vss         vss nmos_lvt nfin=2  l=20n   $ holds the line off
xen3_nand       vdd vss trim3       closed      en3_b       en3_nand_s  pump_nand
xen3_inv        vdd vss en3_b                   en3         pump_inverter
Nn_pass_b3      g_b3        en3       ib_pump     vss nmos_lvt nfin=2  l=20n   $ static pass, carries no current
Nn_gnd_b3       g_b3        en3_b     vss         vss nmos_lvt nfin=2  l=20n   $ holds the line off
xen4_nand       vdd vss trim4       closed      en4_b       en4_nand_s  pump_nand
xen4_inv        vdd vss en4_b                   en4         pump_inverter
Nn_pass_b4      g_b4        en4       ib_pump     vss nmos_lvt nfin=2  l=20n   $ static pass, carries no current
Nn_gnd_b4       g_b4        en4_b     vss         vss nmos_lvt nfin=2  l=20n   $ holds the line off

* -----------------------------------------------------------------------------
* Current sinks
* -----------------------------------------------------------------------------
* (16 + trim) x 1 uA each: 112 fixed fins plus 7 x 2^k fins for bit k. Each
* weight is built of 4-fin units with their own threshold draws, so the UP and
* DN sums average out. Bits 1 and 0 use 7-fin units to keep their weights exact.

Nn_up_fix_1     sink_up     g_fix     vss         vss nmos_lvt nfin=4  l=40n m=28   $ 112 fins in 4-fin units, the least unit that averages the draws
Nn_up_b4_1      sink_up     g_b4      vss         vss nmos_lvt nfin=4  l=40n m=28   $ 112 fins, on at mid-scale, so as many units as the fixed part
Nn_up_b3_1      sink_up     g_b3      vss         vss nmos_lvt nfin=4  l=40n m=14   $ 56 fins, half of bit 4
Nn_up_b2        sink_up     g_b2      vss         vss nmos_lvt nfin=4  l=40n m=7    $ 28 fins, half of bit 3
Nn_up_b1        sink_up     g_b1      vss         vss nmos_lvt nfin=7  l=40n m=2    $ 14 fins, 7-fin units since 4 does not divide it
Nn_up_b0        sink_up     g_b0      vss         vss nmos_lvt nfin=7  l=40n        $ 7 fins, the 1 uA step
Nn_dn_fix_1     sink_dn     g_fix     vss         vss nmos_lvt nfin=4  l=40n m=28   $ as the UP sinks, unit for unit
Nn_dn_b4_1      sink_dn     g_b4      vss         vss nmos_lvt nfin=4  l=40n m=28   $ as the UP sinks, unit for unit
Nn_dn_b3_1      sink_dn     g_b3      vss         vss nmos_lvt nfin=4  l=40n m=14   $ as the UP sinks, unit for unit
Nn_dn_b2        sink_dn     g_b2      vss         vss nmos_lvt nfin=4  l=40n m=7    $ as the UP sinks, unit for unit
Nn_dn_b1        sink_dn     g_b1      vss         vss nmos_lvt nfin=7  l=40n m=2    $ as the UP sinks, unit for unit
Nn_dn_b0        sink_dn     g_b0      vss         vss nmos_lvt nfin=7  l=40n        $ as the UP sinks, unit for unit

* -----------------------------------------------------------------------------
* Current sources
* -----------------------------------------------------------------------------
* The CMFB sets the gate, so each source matches its sink. The sources are
* kept small because the charge on their drains is shared with the filter
* in proportion to the tune voltage, which moves the static phase offset.

Np_up_src1      src_up      cmx       vdd         vdd pmos_lvt nfin=4  l=40n m=21   $ 84 fins, small drain so little charge is shared, in 4-fin units for matching
Np_dn_src1      src_dn      cmx       vdd         vdd pmos_lvt nfin=4  l=40n m=21   $ equal to the UP source, unit for unit

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------
* Idle current goes to a dummy node held at vcm, so every source stays
* saturated and only its steering changes with UP and DN.

Np_up_out       src_up      upb       ctrl_p      vdd pmos_lvt nfin=4  l=20n m=10   $ 40 fins, under 0.1 V drop at 47 uA at ss, where pmos is weakest
Np_up_idle      src_up      up        dummy       vdd pmos_lvt nfin=4  l=20n m=10   $ equal to the output switch
Nn_up_out       sink_up     up        ctrl_n      vss nmos_lvt nfin=4  l=20n m=4    $ 16 fins, under 0.1 V drop at 47 uA at ss
Nn_up_idle      sink_up     upb       dummy       vss nmos_lvt nfin=4  l=20n m=4    $ equal to the output switch
Np_dn_out       src_dn      dnb       ctrl_n      vdd pmos_lvt nfin=4  l=20n m=10   $ same as the UP switches
Np_dn_idle      src_dn      dn        dummy       vdd pmos_lvt nfin=4  l=20n m=10   $ same as the UP switches
Nn_dn_out       sink_dn     dn        ctrl_p      vss nmos_lvt nfin=4  l=20n m=4    $ same as the UP switches
Nn_dn_idle      sink_dn     dnb       dummy       vss nmos_lvt nfin=4  l=20n m=4    $ same as the UP switches

* -----------------------------------------------------------------------------
* Common-mode feedback
* -----------------------------------------------------------------------------
* Each pair compares one control node with vcm, so the odd part of the pair
* curves cancels and the sum follows only the common mode. The vcm halves
* feed the diode that the sources mirror 3.5:1, and each pair carries
* 2 Icp/7, so the sources equal the sinks at zero error for every trim.
* The pairs are degenerated so that they stay linear at vcm +- 0.1 V cold.
* The sources are the only path for the correction, so the common mode is
* corrected only while UP or DN is asserted. It holds on the filter while
* pfd_en is low with no preset, so a bench must start it near vcm.

Nn_cm_a_in1     cmy         ctrl_p    cm_a_in_s   vss nmos_lvt nfin=48 l=20n m=4   $ 4 x 48 fins at 20 nm for a low Vgs, the tail keeps headroom at ss cold
Nn_cm_a_ref1    cmx         vcm       cm_a_ref_s  vss nmos_lvt nfin=48 l=20n m=4   $ equal to the input device
Rcm_a            cm_a_in_s cm_a_ref_s {20k*res_scale}   $ 0.13 V of linear range at 4.5 uA a half, mid-scale
Nn_cm_a_in_fix  cm_a_in_s   g_fix     vss         vss nmos_lvt nfin=16 l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_a_in_b4   cm_a_in_s   g_b4      vss         vss nmos_lvt nfin=16 l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_a_in_b3   cm_a_in_s   g_b3      vss         vss nmos_lvt nfin=8  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_a_in_b2   cm_a_in_s   g_b2      vss         vss nmos_lvt nfin=4  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_a_in_b1   cm_a_in_s   g_b1      vss         vss nmos_lvt nfin=2  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_a_in_b0   cm_a_in_s   g_b0      vss         vss nmos_lvt nfin=1  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_a_ref_fix cm_a_ref_s  g_fix     vss         vss nmos_lvt nfin=16 l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_a_ref_b4  cm_a_ref_s  g_b4      vss         vss nmos_lvt nfin=16 l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_a_ref_b3  cm_a_ref_s  g_b3      vss         vss nmos_lvt nfin=8  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_a_ref_b2  cm_a_ref_s  g_b2      vss         vss nmos_lvt nfin=4  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_a_ref_b1  cm_a_ref_s  g_b1      vss         vss nmos_lvt nfin=2  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_a_ref_b0  cm_a_ref_s  g_b0      vss         vss nmos_lvt nfin=1  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_b_in1     cmy         ctrl_n    cm_b_in_s   vss nmos_lvt nfin=48 l=20n m=4   $ 4 x 48 fins at 20 nm for a low Vgs, the tail keeps headroom at ss cold
Nn_cm_b_ref1    cmx         vcm       cm_b_ref_s  vss nmos_lvt nfin=48 l=20n m=4   $ equal to the input device
Rcm_b            cm_b_in_s cm_b_ref_s {20k*res_scale}   $ 0.13 V of linear range at 4.5 uA a half, mid-scale
Nn_cm_b_in_fix  cm_b_in_s   g_fix     vss         vss nmos_lvt nfin=16 l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_b_in_b4   cm_b_in_s   g_b4      vss         vss nmos_lvt nfin=16 l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_b_in_b3   cm_b_in_s   g_b3      vss         vss nmos_lvt nfin=8  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_b_in_b2   cm_b_in_s   g_b2      vss         vss nmos_lvt nfin=4  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_b_in_b1   cm_b_in_s   g_b1      vss         vss nmos_lvt nfin=2  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_b_in_b0   cm_b_in_s   g_b0      vss         vss nmos_lvt nfin=1  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_b_ref_fix cm_b_ref_s  g_fix     vss         vss nmos_lvt nfin=16 l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_b_ref_b4  cm_b_ref_s  g_b4      vss         vss nmos_lvt nfin=16 l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_b_ref_b3  cm_b_ref_s  g_b3      vss         vss nmos_lvt nfin=8  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_b_ref_b2  cm_b_ref_s  g_b2      vss         vss nmos_lvt nfin=4  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_b_ref_b1  cm_b_ref_s  g_b1      vss         vss nmos_lvt nfin=2  l=40n   $ Icp/7, one seventh of the sink weight
Nn_cm_b_ref_b0  cm_b_ref_s  g_b0      vss         vss nmos_lvt nfin=1  l=40n   $ Icp/7, one seventh of the sink weight
Np_cmx1         cmx         cmx       vdd         vdd pmos_lvt nfin=6  l=40n m=4   $ 4 x 6 fins, the sources mirror it 3.5:1
Np_cmy1         cmy         cmy       vdd         vdd pmos_lvt nfin=6  l=40n m=4   $ equal to the cmx diode, keeps the pairs balanced

* -----------------------------------------------------------------------------
* Dummy node
* -----------------------------------------------------------------------------
* A unity-gain buffer holds the dummy node at vcm. Each group idles as a
* pair, so the buffer carries only the difference of a source and a sink.

Nn_dum_in       dum_m       vcm       dum_tail    vss nmos_lvt nfin=96 l=40n   $ 0.14 uA a fin, low Vgs leaves the tail headroom
Nn_dum_fb       dummy       dummy     dum_tail    vss nmos_lvt nfin=96 l=40n   $ equal to the input device
Np_dum_d        dum_m       dum_m     vdd         vdd pmos_lvt nfin=24 l=40n   $ mirror load at 14 uA
Np_dum_o        dummy       dum_m     vdd         vdd pmos_lvt nfin=24 l=40n   $ mirror load at 14 uA
Nn_dum_tail1    dum_tail    ib_pump   vss         vss nmos_lvt nfin=25 l=40n m=8   $ 8 x 25 fins, 27 uA, so the idle difference moves the node little
Cdummy           dummy vss {100f*cap_scale}   $ holds the node through the steering edges

* -----------------------------------------------------------------------------
* Preset switches
* -----------------------------------------------------------------------------

Nn_mid_p        ctrl_p      mid       vcm         vss nmos_lvt nfin=8  l=20n   $ about 4 kOhm with the pmos at vcm and ss
Np_mid_p        ctrl_p      mid_b     vcm         vdd pmos_lvt nfin=8  l=20n   $ about 4 kOhm with the nmos at vcm and ss
Nn_mid_n        ctrl_n      mid       vcm         vss nmos_lvt nfin=8  l=20n   $ about 4 kOhm with the pmos at vcm and ss
Np_mid_n        ctrl_n      mid_b     vcm         vdd pmos_lvt nfin=8  l=20n   $ about 4 kOhm with the nmos at vcm and ss
Nn_low_p        ctrl_p      low       vtap_lo     vss nmos_lvt nfin=8  l=20n   $ about 4 kOhm with the pmos at vcm and ss
Np_low_p        ctrl_p      low_b     vtap_lo     vdd pmos_lvt nfin=8  l=20n   $ about 4 kOhm with the nmos at vcm and ss
Nn_low_n        ctrl_n      low       vtap_hi     vss nmos_lvt nfin=8  l=20n   $ about 4 kOhm with the pmos at vcm and ss
Np_low_n        ctrl_n      low_b     vtap_hi     vdd pmos_lvt nfin=8  l=20n   $ about 4 kOhm with the nmos at vcm and ss
Nn_high_p       ctrl_p      high      vtap_hi     vss nmos_lvt nfin=8  l=20n   $ about 4 kOhm with the pmos at vcm and ss
Np_high_p       ctrl_p      high_b    vtap_hi     vdd pmos_lvt nfin=8  l=20n   $ about 4 kOhm with the nmos at vcm and ss
Nn_high_n       ctrl_n      high      vtap_lo     vss nmos_lvt nfin=8  l=20n   $ about 4 kOhm with the pmos at vcm and ss
Np_high_n       ctrl_n      high_b    vtap_lo     vdd pmos_lvt nfin=8  l=20n   $ about 4 kOhm with the nmos at vcm and ss

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

Cwire_closed       closed    vss {0.15f*wire_scale}
Cwire_closed_b     closed_b  vss {0.15f*wire_scale}
Cwire_closed_s     closed_s  vss {0.15f*wire_scale}
Cwire_cm_a_in_s    cm_a_in_s vss {0.15f*wire_scale}
Cwire_cm_a_ref_s   cm_a_ref_s vss {0.15f*wire_scale}
Cwire_cm_b_in_s    cm_b_in_s vss {0.15f*wire_scale}
Cwire_cm_b_ref_s   cm_b_ref_s vss {0.15f*wire_scale}
Cwire_cmx          cmx       vss {0.15f*wire_scale}
Cwire_cmy          cmy       vss {0.15f*wire_scale}
Cwire_dum_m        dum_m     vss {0.15f*wire_scale}
Cwire_dum_tail     dum_tail  vss {0.15f*wire_scale}
Cwire_dummy        dummy     vss {0.15f*wire_scale}
Cwire_en0          en0       vss {0.15f*wire_scale}
Cwire_en0_b        en0_b     vss {0.15f*wire_scale}
Cwire_en0_nand_s   en0_nand_s vss {0.15f*wire_scale}
Cwire_en1          en1       vss {0.15f*wire_scale}
Cwire_en1_b        en1_b     vss {0.15f*wire_scale}
Cwire_en1_nand_s   en1_nand_s vss {0.15f*wire_scale}
Cwire_en2          en2       vss {0.15f*wire_scale}
Cwire_en2_b        en2_b     vss {0.15f*wire_scale}
Cwire_en2_nand_s   en2_nand_s vss {0.15f*wire_scale}
Cwire_en3          en3       vss {0.15f*wire_scale}
Cwire_en3_b        en3_b     vss {0.15f*wire_scale}
Cwire_en3_nand_s   en3_nand_s vss {0.15f*wire_scale}
Cwire_en4          en4       vss {0.15f*wire_scale}
Cwire_en4_b        en4_b     vss {0.15f*wire_scale}
Cwire_en4_nand_s   en4_nand_s vss {0.15f*wire_scale}
Cwire_g_b0         g_b0      vss {0.15f*wire_scale}
Cwire_g_b1         g_b1      vss {0.15f*wire_scale}
Cwire_g_b2         g_b2      vss {0.15f*wire_scale}
Cwire_g_b3         g_b3      vss {0.15f*wire_scale}
Cwire_g_b4         g_b4      vss {0.15f*wire_scale}
Cwire_g_fix        g_fix     vss {0.15f*wire_scale}
Cwire_high         high      vss {0.15f*wire_scale}
Cwire_high_b       high_b    vss {0.15f*wire_scale}
Cwire_high_nand_s  high_nand_s vss {0.15f*wire_scale}
Cwire_low          low       vss {0.15f*wire_scale}
Cwire_low_b        low_b     vss {0.15f*wire_scale}
Cwire_low_nand_s   low_nand_s vss {0.15f*wire_scale}
Cwire_mid          mid       vss {0.15f*wire_scale}
Cwire_mid_b        mid_b     vss {0.15f*wire_scale}
Cwire_mid_nand_s   mid_nand_s vss {0.15f*wire_scale}
Cwire_preset0_b    preset0_b vss {0.15f*wire_scale}
Cwire_preset1_b    preset1_b vss {0.15f*wire_scale}
Cwire_sink_dn      sink_dn   vss {0.15f*wire_scale}
Cwire_sink_up      sink_up   vss {0.15f*wire_scale}
Cwire_src_dn       src_dn    vss {0.15f*wire_scale}
Cwire_src_up       src_up    vss {0.15f*wire_scale}
Cwire_ctrl_p       ctrl_p    vss {0.15f*wire_scale}
Cwire_ctrl_n       ctrl_n    vss {0.15f*wire_scale}

.ends pump
