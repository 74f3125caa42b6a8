* =============================================================================
* pump.sp: differential current-steering charge pump with CMFB
* =============================================================================

.subckt pump vdd vss up upb dn dnb ib_pump vcm vtap_hi vtap_lo
+ trim0 trim1 trim2 trim3 trim4 preset0 preset1 ctrl_p ctrl_n

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* 10 uA from the bias at 0.14 uA a fin. The sinks run at this density,
* which keeps their saturation voltage under 0.1 V at ss.

Nn_ref1         ib_pump     ib_pump   vss         vss nmos_lvt nfin=14 l=40n m=5    $ 70 fins for 10 uA, so that the 7-fin step of 1 uA puts mid-scale near 11 MHz at tt

* -----------------------------------------------------------------------------
* Mode decode
* -----------------------------------------------------------------------------

Nn_p0_inv       preset0_b   preset0   vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_p0_inv       preset0_b   preset0   vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_p1_inv       preset1_b   preset1   vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_p1_inv       preset1_b   preset1   vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Np_closeda      closed_s    preset0   vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Np_closedb      closed      preset1   closed_s    vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_closeda      closed      preset0   vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Nn_closedb      closed      preset1   vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Nn_closed_inv   closed_b    closed    vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_closed_inv   closed_b    closed    vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_mid_nanda    mid_b       preset0   mid_nand_s  vss nmos_lvt nfin=1  l=20n   $ static, minimum
Nn_mid_nandb    mid_nand_s  preset1_b vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_mid_nanda    mid_b       preset0   vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Np_mid_nandb    mid_b       preset1_b vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_mid_inv      mid         mid_b     vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_mid_inv      mid         mid_b     vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_low_nanda    low_b       preset1   low_nand_s  vss nmos_lvt nfin=1  l=20n   $ static, minimum
Nn_low_nandb    low_nand_s  preset0_b vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_low_nanda    low_b       preset1   vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Np_low_nandb    low_b       preset0_b vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_low_inv      low         low_b     vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_low_inv      low         low_b     vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_high_nanda   high_b      preset1   high_nand_s vss nmos_lvt nfin=1  l=20n   $ static, minimum
Nn_high_nandb   high_nand_s preset0   vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_high_nanda   high_b      preset1   vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Np_high_nandb   high_b      preset0   vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_high_inv     high        high_b    vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_high_inv     high        high_b    vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum

* -----------------------------------------------------------------------------
* Trim gate lines
* -----------------------------------------------------------------------------
* Each line follows the reference gate when its bit is set and the loop is
* closed, and is grounded otherwise. A preset therefore turns the pump off
* so that it cannot fight the preset switches.

Nn_pass_fix     g_fix       closed    ib_pump     vss nmos_lvt nfin=2  l=20n   $ static pass, carries no current
Nn_gnd_fix      g_fix       closed_b  vss         vss nmos_lvt nfin=2  l=20n   $ holds the line off
Nn_en0_nanda    en0_b       trim0     en0_nand_s  vss nmos_lvt nfin=1  l=20n   $ static, minimum
Nn_en0_nandb    en0_nand_s  closed    vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_en0_nanda    en0_b       trim0     vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Np_en0_nandb    en0_b       closed    vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_en0_inv      en0         en0_b     vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_en0_inv      en0         en0_b     vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_pass_b0      g_b0        en0       ib_pump     vss nmos_lvt nfin=2  l=20n   $ static pass, carries no current
Nn_gnd_b0       g_b0        en0_b     vss         vss nmos_lvt nfin=2  l=20n   $ holds the line off
Nn_en1_nanda    en1_b       trim1     en1_nand_s  vss nmos_lvt nfin=1  l=20n   $ static, minimum
Nn_en1_nandb    en1_nand_s  closed    vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_en1_nanda    en1_b       trim1     vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Np_en1_nandb    en1_b       closed    vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_en1_inv      en1         en1_b     vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_en1_inv      en1         en1_b     vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_pass_b1      g_b1        en1       ib_pump     vss nmos_lvt nfin=2  l=20n   $ static pass, carries no current
Nn_gnd_b1       g_b1        en1_b     vss         vss nmos_lvt nfin=2  l=20n   $ holds the line off
Nn_en2_nanda    en2_b       trim2     en2_nand_s  vss nmos_lvt nfin=1  l=20n   $ static, minimum
Nn_en2_nandb    en2_nand_s  closed    vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_en2_nanda    en2_b       trim2     vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Np_en2_nandb    en2_b       closed    vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_en2_inv      en2         en2_b     vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_en2_inv      en2         en2_b     vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_pass_b2      g_b2        en2       ib_pump     vss nmos_lvt nfin=2  l=20n   $ static pass, carries no current
Nn_gnd_b2       g_b2        en2_b     vss         vss nmos_lvt nfin=2  l=20n   $ holds the line off
Nn_en3_nanda    en3_b       trim3     en3_nand_s  vss nmos_lvt nfin=1  l=20n   $ static, minimum
Nn_en3_nandb    en3_nand_s  closed    vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_en3_nanda    en3_b       trim3     vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Np_en3_nandb    en3_b       closed    vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_en3_inv      en3         en3_b     vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_en3_inv      en3         en3_b     vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_pass_b3      g_b3        en3       ib_pump     vss nmos_lvt nfin=2  l=20n   $ static pass, carries no current
Nn_gnd_b3       g_b3        en3_b     vss         vss nmos_lvt nfin=2  l=20n   $ holds the line off
Nn_en4_nanda    en4_b       trim4     en4_nand_s  vss nmos_lvt nfin=1  l=20n   $ static, minimum
Nn_en4_nandb    en4_nand_s  closed    vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_en4_nanda    en4_b       trim4     vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Np_en4_nandb    en4_b       closed    vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_en4_inv      en4         en4_b     vss         vss nmos_lvt nfin=1  l=20n   $ static, minimum
Np_en4_inv      en4         en4_b     vdd         vdd pmos_lvt nfin=1  l=20n   $ static, minimum
Nn_pass_b4      g_b4        en4       ib_pump     vss nmos_lvt nfin=2  l=20n   $ static pass, carries no current
Nn_gnd_b4       g_b4        en4_b     vss         vss nmos_lvt nfin=2  l=20n   $ holds the line off

* -----------------------------------------------------------------------------
* Current sinks
* -----------------------------------------------------------------------------
* (16 + trim) x 1 uA each: 112 fixed fins plus 7 x 2^k fins for bit k.

Nn_up_fix_1     sink_up     g_fix     vss         vss nmos_lvt nfin=28 l=40n m=4   $ units of 28 fins, 4 uA each
Nn_up_b4_1      sink_up     g_b4      vss         vss nmos_lvt nfin=28 l=40n m=4   $ units of 28 fins, 4 uA each
Nn_up_b3_1      sink_up     g_b3      vss         vss nmos_lvt nfin=28 l=40n m=2   $ units of 28 fins, 4 uA each
Nn_up_b2        sink_up     g_b2      vss         vss nmos_lvt nfin=28 l=40n   $ units of 28 fins, 4 uA each
Nn_up_b1        sink_up     g_b1      vss         vss nmos_lvt nfin=14 l=40n   $ 14 fins, 2 uA
Nn_up_b0        sink_up     g_b0      vss         vss nmos_lvt nfin=7  l=40n   $ 7 fins, the 1 uA step
Nn_dn_fix_1     sink_dn     g_fix     vss         vss nmos_lvt nfin=28 l=40n m=4   $ units of 28 fins, 4 uA each
Nn_dn_b4_1      sink_dn     g_b4      vss         vss nmos_lvt nfin=28 l=40n m=4   $ units of 28 fins, 4 uA each
Nn_dn_b3_1      sink_dn     g_b3      vss         vss nmos_lvt nfin=28 l=40n m=2   $ units of 28 fins, 4 uA each
Nn_dn_b2        sink_dn     g_b2      vss         vss nmos_lvt nfin=28 l=40n   $ units of 28 fins, 4 uA each
Nn_dn_b1        sink_dn     g_b1      vss         vss nmos_lvt nfin=14 l=40n   $ 14 fins, 2 uA
Nn_dn_b0        sink_dn     g_b0      vss         vss nmos_lvt nfin=7  l=40n   $ 7 fins, the 1 uA step

* -----------------------------------------------------------------------------
* Current sources
* -----------------------------------------------------------------------------
* The CMFB sets the gate, so each source matches its sink. The sources are
* kept small because the charge on their drains is shared with the filter
* in proportion to the tune voltage, which moves the static phase offset.

Np_up_src1      src_up      cmx       vdd         vdd pmos_lvt nfin=7  l=40n m=12   $ 12 x 7 fins, small drain so little charge is shared when steered
Np_dn_src1      src_dn      cmx       vdd         vdd pmos_lvt nfin=7  l=40n m=12   $ 12 x 7 fins, small drain so little charge is shared when steered

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------
* Idle current goes to a dummy node held at vcm, so every source stays
* saturated and only its steering changes with UP and DN.

Np_up_out       src_up      upb       ctrl_p      vdd pmos_lvt nfin=40 l=20n   $ under 0.1 V drop at 47 uA at ss, where pmos is weakest
Np_up_idle      src_up      up        dummy       vdd pmos_lvt nfin=40 l=20n   $ equal to the output switch
Nn_up_out       sink_up     up        ctrl_n      vss nmos_lvt nfin=16 l=20n   $ under 0.1 V drop at 47 uA at ss
Nn_up_idle      sink_up     upb       dummy       vss nmos_lvt nfin=16 l=20n   $ equal to the output switch
Np_dn_out       src_dn      dnb       ctrl_n      vdd pmos_lvt nfin=40 l=20n   $ same as the UP switches
Np_dn_idle      src_dn      dn        dummy       vdd pmos_lvt nfin=40 l=20n   $ same as the UP switches
Nn_dn_out       sink_dn     dn        ctrl_p      vss nmos_lvt nfin=16 l=20n   $ same as the UP switches
Nn_dn_idle      sink_dn     dnb       dummy       vss nmos_lvt nfin=16 l=20n   $ same as the UP switches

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
Rcm_a            cm_a_in_s cm_a_ref_s {20k*res_scale}   $ 0.13 V of linear range at 4.6 uA a half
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
Rcm_b            cm_b_in_s cm_b_ref_s {20k*res_scale}   $ 0.13 V of linear range at 4.6 uA a half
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

Nn_dum_in       dum_m       vcm       dum_tail    vss nmos_lvt nfin=96 l=40n   $ 0.15 uA a fin, low Vgs leaves the tail headroom
Nn_dum_fb       dummy       dummy     dum_tail    vss nmos_lvt nfin=96 l=40n   $ equal to the input device
Np_dum_d        dum_m       dum_m     vdd         vdd pmos_lvt nfin=24 l=40n   $ mirror load at 14 uA
Np_dum_o        dummy       dum_m     vdd         vdd pmos_lvt nfin=24 l=40n   $ mirror load at 14 uA
Nn_dum_tail1    dum_tail    ib_pump   vss         vss nmos_lvt nfin=25 l=40n m=8   $ 8 x 25 fins, 29 uA, so the idle difference moves the node little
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
