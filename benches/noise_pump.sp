noise_pump: pump output noise current at the lock point
* =============================================================================
* noise_pump.sp: differential pump noise with UP and DN both on or both off
* =============================================================================
* trim, tune and pulse (1 with UP and DN asserted, as during the PFD reset
* pulse, 0 with both off) come from rxpll/noise.py. The control pair is held
* at the lock tune through 0 V sources, and diff is the current into ctrl_p
* less that into ctrl_n (1 V a A).
.param trim=16 tune=0 pulse=0

vdd      vdd      0 {vdd}
vdd_core vdd_core 0 {vdd}

* -----------------------------------------------------------------------------
* Bias, with the other current outputs loaded by their consumers' diodes
* -----------------------------------------------------------------------------
xbias   vdd 0 vcm vtap_hi vtap_lo ib_pump ib_tune ib_ring bias
Nn_tune ib_tune ib_tune 0 0 nmos_lvt nfin=4 l=40n   $ stands for the V-to-I tail diode
Nn_ring ib_ring ib_ring 0 0 nmos_lvt nfin=4 l=40n   $ stands for the ring tail diode

* -----------------------------------------------------------------------------
* UP and DN through PFD-sized output drivers
* -----------------------------------------------------------------------------
vup_in  up_in  0 {vdd*pulse}
vdn_in  dn_in  0 {vdd*pulse}
Nn_upb  upb up_in 0        0        nmos_lvt nfin=4 l=20n   $ as the PFD output inverter
Np_upb  upb up_in vdd_core vdd_core pmos_lvt nfin=5 l=20n   $ as the PFD output inverter
Nn_up   up  upb   0        0        nmos_lvt nfin=4 l=20n   $ as the PFD output inverter
Np_up   up  upb   vdd_core vdd_core pmos_lvt nfin=5 l=20n   $ as the PFD output inverter
Nn_dnb  dnb dn_in 0        0        nmos_lvt nfin=4 l=20n   $ as the PFD output inverter
Np_dnb  dnb dn_in vdd_core vdd_core pmos_lvt nfin=5 l=20n   $ as the PFD output inverter
Nn_dn   dn  dnb   0        0        nmos_lvt nfin=4 l=20n   $ as the PFD output inverter
Np_dn   dn  dnb   vdd_core vdd_core pmos_lvt nfin=5 l=20n   $ as the PFD output inverter

* -----------------------------------------------------------------------------
* Trim code, loop closed
* -----------------------------------------------------------------------------
.param bit0 = {floor(trim/1)  - 2*floor(trim/2)}
.param bit1 = {floor(trim/2)  - 2*floor(trim/4)}
.param bit2 = {floor(trim/4)  - 2*floor(trim/8)}
.param bit3 = {floor(trim/8)  - 2*floor(trim/16)}
.param bit4 = {floor(trim/16) - 2*floor(trim/32)}

vtrim0   trim0   0 {vdd*bit0}
vtrim1   trim1   0 {vdd*bit1}
vtrim2   trim2   0 {vdd*bit2}
vtrim3   trim3   0 {vdd*bit3}
vtrim4   trim4   0 {vdd*bit4}
vpreset0 preset0 0 0
vpreset1 preset1 0 0

* -----------------------------------------------------------------------------
* Pump into the held control pair
* -----------------------------------------------------------------------------
xpump    vdd_core 0 up upb dn dnb ib_pump vcm vtap_hi vtap_lo
+        trim0 trim1 trim2 trim3 trim4 preset0 preset1 ctrl_p ctrl_n pump
vhold_p  hold_p  0       {vdd/2+tune/2}  ac 1
vsense_p hold_p  ctrl_p  0
vhold_n  hold_n  0       {vdd/2-tune/2}
vsense_n hold_n  ctrl_n  0
hplus    plus    0       vsense_p   1
hdiff    diff    plus    vsense_n  -1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
op
noise v(diff) vhold_p dec 8 1e3 1e10 1
setplot noise1
set filetype=ascii
write pump_noise.raw
quit
.endc
.end
