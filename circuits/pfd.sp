* =============================================================================
* pfd.sp: tri-state phase-frequency detector with delayed NAND reset
* =============================================================================

.subckt pfd vdd vss ref fb pfd_en up upb dn dnb

* -----------------------------------------------------------------------------
* Input buffers
* -----------------------------------------------------------------------------
* Both paths are identical, so their delays cancel in the phase comparison.

Nn_ref_in1 ref_b  ref    vss    vss nmos_lvt nfin=2 l=20n   $ light input load, same as the fb side
Np_ref_in1 ref_b  ref    vdd    vdd pmos_lvt nfin=2 l=20n   $ light input load, same as the fb side
Nn_ref_in2 clk_r  ref_b  vss    vss nmos_lvt nfin=3 l=20n   $ sharpens the edge into three gates
Np_ref_in2 clk_r  ref_b  vdd    vdd pmos_lvt nfin=3 l=20n   $ sharpens the edge into three gates

Nn_fb_in1  fb_b   fb     vss    vss nmos_lvt nfin=2 l=20n   $ matched to the ref side
Np_fb_in1  fb_b   fb     vdd    vdd pmos_lvt nfin=2 l=20n   $ matched to the ref side
Nn_fb_in2  clk_f  fb_b   vss    vss nmos_lvt nfin=3 l=20n   $ matched to the ref side
Np_fb_in2  clk_f  fb_b   vdd    vdd pmos_lvt nfin=3 l=20n   $ matched to the ref side

* -----------------------------------------------------------------------------
* UP flip-flop
* -----------------------------------------------------------------------------
* D is tied high. The master latch is set while the clock is low and cleared
* by reset only while the clock is high, so a reset that ends with the clock
* still high cannot set Q again.

* master latch: m_u = nand(clk_r, mb_u), mb_u = nand(rstb, m_u)
Np_m_u1    m_u    clk_r  vdd    vdd pmos_lvt nfin=2 l=20n   $ minimum latch, not on the timing path
Np_m_u2    m_u    mb_u   vdd    vdd pmos_lvt nfin=2 l=20n   $ minimum latch, not on the timing path
Nn_m_u1    m_u    clk_r  m_us   vss nmos_lvt nfin=2 l=20n   $ minimum latch, not on the timing path
Nn_m_u2    m_us   mb_u   vss    vss nmos_lvt nfin=2 l=20n   $ minimum latch, not on the timing path
Np_mb_u1   mb_u   rstb   vdd    vdd pmos_lvt nfin=2 l=20n   $ minimum latch, not on the timing path
Np_mb_u2   mb_u   m_u    vdd    vdd pmos_lvt nfin=2 l=20n   $ minimum latch, not on the timing path
Nn_mb_u1   mb_u   rstb   mb_us  vss nmos_lvt nfin=2 l=20n   $ minimum latch, not on the timing path
Nn_mb_u2   mb_us  m_u    vss    vss nmos_lvt nfin=2 l=20n   $ minimum latch, not on the timing path

* set gate: setb_u = nand(clk_r, m_u, rstb)
Np_s_u1    setb_u clk_r  vdd    vdd pmos_lvt nfin=2 l=20n   $ pull-up of the three-input nand
Np_s_u2    setb_u m_u    vdd    vdd pmos_lvt nfin=2 l=20n   $ pull-up of the three-input nand
Np_s_u3    setb_u rstb   vdd    vdd pmos_lvt nfin=2 l=20n   $ pull-up of the three-input nand
Nn_s_u1    setb_u clk_r  s_u1   vss nmos_lvt nfin=4 l=20n   $ clock on top, nearest the output, for the fastest set
Nn_s_u2    s_u1   m_u    s_u2   vss nmos_lvt nfin=4 l=20n   $ stack of three, widened to match an inverter
Nn_s_u3    s_u2   rstb   vss    vss nmos_lvt nfin=4 l=20n   $ stack of three, widened to match an inverter

* output latch: q_u = nand(setb_u, qb_u), qb_u = nand(rstb, q_u)
Np_q_u1    q_u    setb_u vdd    vdd pmos_lvt nfin=3 l=20n   $ sets Q, on the timing path
Np_q_u2    q_u    qb_u   vdd    vdd pmos_lvt nfin=2 l=20n   $ holds Q
Nn_q_u1    q_u    setb_u q_us   vss nmos_lvt nfin=3 l=20n   $ clears Q with qb_u
Nn_q_u2    q_us   qb_u   vss    vss nmos_lvt nfin=3 l=20n   $ clears Q with setb_u
Np_qb_u1   qb_u   rstb   vdd    vdd pmos_lvt nfin=2 l=20n   $ holds the latch
Np_qb_u2   qb_u   q_u    vdd    vdd pmos_lvt nfin=2 l=20n   $ holds the latch
Nn_qb_u1   qb_u   rstb   qb_us  vss nmos_lvt nfin=3 l=20n   $ reset path, sized like the set path
Nn_qb_u2   qb_us  q_u    vss    vss nmos_lvt nfin=3 l=20n   $ reset path, sized like the set path

* -----------------------------------------------------------------------------
* DN flip-flop
* -----------------------------------------------------------------------------
* A copy of the UP flip-flop clocked by clk_f.

Np_m_d1    m_d    clk_f  vdd    vdd pmos_lvt nfin=2 l=20n   $ same as the UP side
Np_m_d2    m_d    mb_d   vdd    vdd pmos_lvt nfin=2 l=20n   $ same as the UP side
Nn_m_d1    m_d    clk_f  m_ds   vss nmos_lvt nfin=2 l=20n   $ same as the UP side
Nn_m_d2    m_ds   mb_d   vss    vss nmos_lvt nfin=2 l=20n   $ same as the UP side
Np_mb_d1   mb_d   rstb   vdd    vdd pmos_lvt nfin=2 l=20n   $ same as the UP side
Np_mb_d2   mb_d   m_d    vdd    vdd pmos_lvt nfin=2 l=20n   $ same as the UP side
Nn_mb_d1   mb_d   rstb   mb_ds  vss nmos_lvt nfin=2 l=20n   $ same as the UP side
Nn_mb_d2   mb_ds  m_d    vss    vss nmos_lvt nfin=2 l=20n   $ same as the UP side

Np_s_d1    setb_d clk_f  vdd    vdd pmos_lvt nfin=2 l=20n   $ same as the UP side
Np_s_d2    setb_d m_d    vdd    vdd pmos_lvt nfin=2 l=20n   $ same as the UP side
Np_s_d3    setb_d rstb   vdd    vdd pmos_lvt nfin=2 l=20n   $ same as the UP side
Nn_s_d1    setb_d clk_f  s_d1   vss nmos_lvt nfin=4 l=20n   $ same as the UP side
Nn_s_d2    s_d1   m_d    s_d2   vss nmos_lvt nfin=4 l=20n   $ same as the UP side
Nn_s_d3    s_d2   rstb   vss    vss nmos_lvt nfin=4 l=20n   $ same as the UP side

Np_q_d1    q_d    setb_d vdd    vdd pmos_lvt nfin=3 l=20n   $ same as the UP side
Np_q_d2    q_d    qb_d   vdd    vdd pmos_lvt nfin=2 l=20n   $ same as the UP side
Nn_q_d1    q_d    setb_d q_ds   vss nmos_lvt nfin=3 l=20n   $ same as the UP side
Nn_q_d2    q_ds   qb_d   vss    vss nmos_lvt nfin=3 l=20n   $ same as the UP side
Np_qb_d1   qb_d   rstb   vdd    vdd pmos_lvt nfin=2 l=20n   $ same as the UP side
Np_qb_d2   qb_d   q_d    vdd    vdd pmos_lvt nfin=2 l=20n   $ same as the UP side
Nn_qb_d1   qb_d   rstb   qb_ds  vss nmos_lvt nfin=3 l=20n   $ same as the UP side
Nn_qb_d2   qb_ds  q_d    vss    vss nmos_lvt nfin=3 l=20n   $ same as the UP side

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------
* Both flip-flops set gives a low both_b. Three slow inverters then hold the
* reset back so that the overlap is about 60 ps, wide enough for the pump
* switches to reach full current (no dead zone).

Np_both1   both_b q_u    vdd    vdd pmos_lvt nfin=2 l=20n   $ minimum nand, loads Q lightly
Np_both2   both_b q_d    vdd    vdd pmos_lvt nfin=2 l=20n   $ minimum nand, loads Q lightly
Nn_both1   both_b q_u    both_s vss nmos_lvt nfin=2 l=20n   $ minimum nand, loads Q lightly
Nn_both2   both_s q_d    vss    vss nmos_lvt nfin=2 l=20n   $ minimum nand, loads Q lightly

Np_del1    del1   both_b vdd    vdd pmos_lvt nfin=2 l=40n   $ long channel sets the reset delay
Nn_del1    del1   both_b vss    vss nmos_lvt nfin=2 l=40n   $ long channel sets the reset delay
Np_del2    del2   del1   vdd    vdd pmos_lvt nfin=2 l=40n   $ long channel sets the reset delay
Nn_del2    del2   del1   vss    vss nmos_lvt nfin=2 l=40n   $ long channel sets the reset delay
Np_del3    del3   del2   vdd    vdd pmos_lvt nfin=2 l=40n   $ long channel sets the reset delay
Nn_del3    del3   del2   vss    vss nmos_lvt nfin=2 l=40n   $ long channel sets the reset delay

* enable
Np_en      en_b   pfd_en vdd    vdd pmos_lvt nfin=2 l=20n   $ static, minimum
Nn_en      en_b   pfd_en vss    vss nmos_lvt nfin=2 l=20n   $ static, minimum

* rstb = nor(del3, en_b), driving eight gates
Np_rst1    rst_s  del3   vdd    vdd pmos_lvt nfin=4 l=20n   $ series pull-up of the nor, widened for eight gates
Np_rst2    rstb   en_b   rst_s  vdd pmos_lvt nfin=4 l=20n   $ series pull-up of the nor, widened for eight gates
Nn_rst1    rstb   del3   vss    vss nmos_lvt nfin=3 l=20n   $ falling rstb starts the reset, eight gates of load
Nn_rst2    rstb   en_b   vss    vss nmos_lvt nfin=2 l=20n   $ static hold in reset

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------
* The true output goes through two inverters and the complement through a
* pass gate and one inverter, so both edges leave at about the same time.
* Small cross-coupled inverters then pull the crossings together.

Nn_up_1    qn_u   q_u    vss    vss nmos_lvt nfin=2 l=20n   $ first stage, light load on Q
Np_up_1    qn_u   q_u    vdd    vdd pmos_lvt nfin=2 l=20n   $ first stage, light load on Q
Nn_up_t    qp_u   vdd    q_u    vss nmos_lvt nfin=2 l=20n   $ always-on pass gate, one inverter of delay
Np_up_t    qp_u   vss    q_u    vdd pmos_lvt nfin=2 l=20n   $ always-on pass gate, one inverter of delay
Nn_up_o    up     qn_u   vss    vss nmos_lvt nfin=4 l=20n   $ drives the switch gates in about 10 ps
Np_up_o    up     qn_u   vdd    vdd pmos_lvt nfin=5 l=20n   $ drives the switch gates in about 10 ps
Nn_upb_o   upb    qp_u   vss    vss nmos_lvt nfin=4 l=20n   $ same as the up driver
Np_upb_o   upb    qp_u   vdd    vdd pmos_lvt nfin=5 l=20n   $ same as the up driver
Nn_up_x1   upb    up     vss    vss nmos_lvt nfin=1 l=20n   $ weak, aligns the crossing only
Np_up_x1   upb    up     vdd    vdd pmos_lvt nfin=1 l=20n   $ weak, aligns the crossing only
Nn_up_x2   up     upb    vss    vss nmos_lvt nfin=1 l=20n   $ weak, aligns the crossing only
Np_up_x2   up     upb    vdd    vdd pmos_lvt nfin=1 l=20n   $ weak, aligns the crossing only

Nn_dn_1    qn_d   q_d    vss    vss nmos_lvt nfin=2 l=20n   $ same as the UP side
Np_dn_1    qn_d   q_d    vdd    vdd pmos_lvt nfin=2 l=20n   $ same as the UP side
Nn_dn_t    qp_d   vdd    q_d    vss nmos_lvt nfin=2 l=20n   $ same as the UP side
Np_dn_t    qp_d   vss    q_d    vdd pmos_lvt nfin=2 l=20n   $ same as the UP side
Nn_dn_o    dn     qn_d   vss    vss nmos_lvt nfin=4 l=20n   $ same as the UP side
Np_dn_o    dn     qn_d   vdd    vdd pmos_lvt nfin=5 l=20n   $ same as the UP side
Nn_dnb_o   dnb    qp_d   vss    vss nmos_lvt nfin=4 l=20n   $ same as the UP side
Np_dnb_o   dnb    qp_d   vdd    vdd pmos_lvt nfin=5 l=20n   $ same as the UP side
Nn_dn_x1   dnb    dn     vss    vss nmos_lvt nfin=1 l=20n   $ same as the UP side
Np_dn_x1   dnb    dn     vdd    vdd pmos_lvt nfin=1 l=20n   $ same as the UP side
Nn_dn_x2   dn     dnb    vss    vss nmos_lvt nfin=1 l=20n   $ same as the UP side
Np_dn_x2   dn     dnb    vdd    vdd pmos_lvt nfin=1 l=20n   $ same as the UP side

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

Cw_ref_b  ref_b  vss {0.15f*wire_scale}
Cw_clk_r  clk_r  vss {0.15f*wire_scale}
Cw_fb_b   fb_b   vss {0.15f*wire_scale}
Cw_clk_f  clk_f  vss {0.15f*wire_scale}
Cw_m_u    m_u    vss {0.15f*wire_scale}
Cw_m_us   m_us   vss {0.15f*wire_scale}
Cw_mb_u   mb_u   vss {0.15f*wire_scale}
Cw_mb_us  mb_us  vss {0.15f*wire_scale}
Cw_setb_u setb_u vss {0.15f*wire_scale}
Cw_s_u1   s_u1   vss {0.15f*wire_scale}
Cw_s_u2   s_u2   vss {0.15f*wire_scale}
Cw_q_u    q_u    vss {0.15f*wire_scale}
Cw_q_us   q_us   vss {0.15f*wire_scale}
Cw_qb_u   qb_u   vss {0.15f*wire_scale}
Cw_qb_us  qb_us  vss {0.15f*wire_scale}
Cw_m_d    m_d    vss {0.15f*wire_scale}
Cw_m_ds   m_ds   vss {0.15f*wire_scale}
Cw_mb_d   mb_d   vss {0.15f*wire_scale}
Cw_mb_ds  mb_ds  vss {0.15f*wire_scale}
Cw_setb_d setb_d vss {0.15f*wire_scale}
Cw_s_d1   s_d1   vss {0.15f*wire_scale}
Cw_s_d2   s_d2   vss {0.15f*wire_scale}
Cw_q_d    q_d    vss {0.15f*wire_scale}
Cw_q_ds   q_ds   vss {0.15f*wire_scale}
Cw_qb_d   qb_d   vss {0.15f*wire_scale}
Cw_qb_ds  qb_ds  vss {0.15f*wire_scale}
Cw_both_b both_b vss {0.15f*wire_scale}
Cw_both_s both_s vss {0.15f*wire_scale}
Cw_del1   del1   vss {0.15f*wire_scale}
Cw_del2   del2   vss {0.15f*wire_scale}
Cw_del3   del3   vss {0.15f*wire_scale}
Cw_en_b   en_b   vss {0.15f*wire_scale}
Cw_rst_s  rst_s  vss {0.15f*wire_scale}
Cw_rstb   rstb   vss {0.15f*wire_scale}
Cw_qn_u   qn_u   vss {0.15f*wire_scale}
Cw_qp_u   qp_u   vss {0.15f*wire_scale}
Cw_qn_d   qn_d   vss {0.15f*wire_scale}
Cw_qp_d   qp_d   vss {0.15f*wire_scale}
Cw_up     up     vss {0.15f*wire_scale}
Cw_upb    upb    vss {0.15f*wire_scale}
Cw_dn     dn     vss {0.15f*wire_scale}
Cw_dnb    dnb    vss {0.15f*wire_scale}

.ends pfd
