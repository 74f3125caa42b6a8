pump_dc: pump current of every trim code and the open-circuit tune presets
* =============================================================================
* pump_dc.sp: pump current per trim code and preset tunes
* =============================================================================

.options method=trap

vdd      vdd      0 {vdd}
vdd_core vdd_core 0 {vdd}

* -----------------------------------------------------------------------------
* Bias, with the other current outputs loaded by their consumers' diodes
* -----------------------------------------------------------------------------

xbias   vdd 0 vcm vtap_hi vtap_lo ib_pump ib_tune ib_ring bias
Nn_tune ib_tune ib_tune 0 0 nmos_lvt nfin=4 l=40n   $ stands for the V-to-I tail diode
Nn_ring ib_ring ib_ring 0 0 nmos_lvt nfin=4 l=40n   $ stands for the ring tail diode

* -----------------------------------------------------------------------------
* Static UP and DN through PFD-sized output drivers
* -----------------------------------------------------------------------------

vup_in  up_in  0 0
vdn_in  dn_in  0 0
Nn_upb  upb up_in 0        0        nmos_lvt nfin=4 l=20n   $ as the PFD output inverter
Np_upb  upb up_in vdd_core vdd_core pmos_lvt nfin=5 l=20n   $ as the PFD output inverter
Nn_up   up  upb   0        0        nmos_lvt nfin=4 l=20n   $ as the PFD output inverter
Np_up   up  upb   vdd_core vdd_core pmos_lvt nfin=5 l=20n   $ as the PFD output inverter
Nn_dnb  dnb dn_in 0        0        nmos_lvt nfin=4 l=20n   $ as the PFD output inverter
Np_dnb  dnb dn_in vdd_core vdd_core pmos_lvt nfin=5 l=20n   $ as the PFD output inverter
Nn_dn   dn  dnb   0        0        nmos_lvt nfin=4 l=20n   $ as the PFD output inverter
Np_dn   dn  dnb   vdd_core vdd_core pmos_lvt nfin=5 l=20n   $ as the PFD output inverter

* -----------------------------------------------------------------------------
* Control levels
* -----------------------------------------------------------------------------

vtrim0   trim0   0 0
vtrim1   trim1   0 0
vtrim2   trim2   0 0
vtrim3   trim3   0 0
vtrim4   trim4   0 0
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

* UP current at zero differential: code 0, each bit alone, and codes 15 and
* 31, which check that the bits add. Every code needs its own operating point
* with gmin stepping, so the other codes are sums. At zero differential the
* DN current equals the UP current, and its operating point can settle in a
* false state at 125 C, so it is not run.
foreach code 0 1 2 4 8 16 15 31
  let value = $code
  foreach index 0 1 2 3 4
    let level = supply * (value - 2 * floor(value / 2))
    alter vtrim$index dc = $&level
    let value = floor(value / 2)
  end
  let up_level = supply
  alter vup_in dc = $&up_level
  alter vdn_in dc = 0
  dc vdiff 0 0.001 0.001
  wrdata icp_{$code}.txt i(vdiff)
end

* presets with the pump idle: mid-scale (1), tune low (2), tune high (3)
* The sweep spans twice the presets' ±0.09 V. From -0.3 V the operating point
* of the tune-low preset did not converge at ss (bias gate).
alter vup_in dc = 0
alter vdn_in dc = 0
foreach mode 1 2 3
  let preset0_level = supply * ($mode eq 1 or $mode eq 3)
  let preset1_level = supply * ($mode ge 2)
  alter vpreset0 dc = $&preset0_level
  alter vpreset1 dc = $&preset1_level
  dc vdiff -0.2 0.2 0.02
  wrdata preset_{$mode}.txt i(vdiff)
end
print supply
.endc
.end
