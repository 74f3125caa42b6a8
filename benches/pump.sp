pump bench: currents, mismatch, compliance and presets
* =============================================================================
* pump.sp: pump currents, compliance, CMFB error and presets
* =============================================================================

.options method=trap

vdd      vdd      0 {vdd}
vdd_core vdd_core 0 {vdd}

* -----------------------------------------------------------------------------
* Bias, with the other current outputs loaded by their consumers' diodes
* -----------------------------------------------------------------------------

xbias   vdd 0 vcm vtap_hi vtap_lo ib_bias ib_tune ib_ring bias
Nn_tune ib_tune ib_tune 0 0 nmos_lvt nfin=4 l=40n
Nn_ring ib_ring ib_ring 0 0 nmos_lvt nfin=4 l=40n
vib     ib_bias ib_pump 0

* -----------------------------------------------------------------------------
* Static UP and DN through PFD-sized output drivers
* -----------------------------------------------------------------------------

vup_in  up_in  0 0
vdn_in  dn_in  0 0
Nn_upb  upb up_in 0        0        nmos_lvt nfin=4 l=20n
Np_upb  upb up_in vdd_core vdd_core pmos_lvt nfin=5 l=20n
Nn_up   up  upb   0        0        nmos_lvt nfin=4 l=20n
Np_up   up  upb   vdd_core vdd_core pmos_lvt nfin=5 l=20n
Nn_dnb  dnb dn_in 0        0        nmos_lvt nfin=4 l=20n
Np_dnb  dnb dn_in vdd_core vdd_core pmos_lvt nfin=5 l=20n
Nn_dn   dn  dnb   0        0        nmos_lvt nfin=4 l=20n
Np_dn   dn  dnb   vdd_core vdd_core pmos_lvt nfin=5 l=20n

* -----------------------------------------------------------------------------
* Control levels
* -----------------------------------------------------------------------------

vtrim0   trim0   0 0
vtrim1   trim1   0 0
vtrim2   trim2   0 0
vtrim3   trim3   0 0
vtrim4   trim4   0 {vdd}
vpreset0 preset0 0 0
vpreset1 preset1 0 0

* -----------------------------------------------------------------------------
* Pump into the filter
* -----------------------------------------------------------------------------
* vdiff holds the differential control voltage and measures the pump's
* differential current. The common mode is left to the CMFB.

xpump   vdd_core 0 up upb dn dnb ib_pump vcm vtap_hi vtap_lo
+       trim0 trim1 trim2 trim3 trim4 preset0 preset1 ctrl_p ctrl_n pump
xfilter 0 ctrl_p ctrl_n filter
vdiff   ctrl_p ctrl_n 0

.csparam supply={vdd}

.control
option numdgt=10

* currents at three trim codes over +-0.2 V differential: UP (1), DN (2), both (3)
foreach code 0 16 31
  let value = $code
  foreach index 0 1 2 3 4
    let level = supply * (value - 2 * floor(value / 2))
    alter vtrim$index dc = $&level
    let value = floor(value / 2)
  end
  foreach state 1 2 3
    let up_level = supply * ($state eq 1 or $state eq 3)
    let dn_level = supply * ($state ge 2)
    alter vup_in dc = $&up_level
    alter vdn_in dc = $&dn_level
    dc vdiff -0.2 0.2 0.02
    wrdata pump_{$state}_{$code}.txt v(ctrl_p) v(ctrl_n) v(vcm) i(vdiff) i(vib) v(vdd_core)-v(xpump.src_up) v(xpump.sink_up) v(vdd_core)-v(xpump.src_dn) v(xpump.sink_dn) v(xpump.dummy)-v(vcm)
  end
end

* preset switches with the pump idle: mid-scale (1), tune low (2), tune high (3)
alter vup_in dc = 0
alter vdn_in dc = 0
foreach mode 1 2 3
  let preset0_level = supply * ($mode eq 1 or $mode eq 3)
  let preset1_level = supply * ($mode ge 2)
  alter vpreset0 dc = $&preset0_level
  alter vpreset1 dc = $&preset1_level
  dc vdiff -0.2 0.2 0.02
  wrdata preset_{$mode}.txt v(ctrl_p) v(ctrl_n) v(vcm) v(vtap_hi) v(vtap_lo) i(vdiff)
end

* pump held off by a preset with UP asserted
let up_level = supply
alter vup_in dc = $&up_level
alter vdn_in dc = 0
let preset0_level = supply
alter vpreset0 dc = $&preset0_level
alter vpreset1 dc = 0
dc vdiff 0 0.001 0.001
wrdata preset_pump.txt i(vdiff)
.endc
