bias bench: start-up from a supply ramp
* =============================================================================
* bias.sp: bias start-up from a supply ramp into its loads
* =============================================================================

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------
* The ramp, stop time and step are set by the caller (ramp, stop, max_step).

vdd     supply 0   pwl(0 0 {ramp} {vdd})
Rsupply supply vdd 5
vss     vss    0   0

* -----------------------------------------------------------------------------
* Bias and its loads
* -----------------------------------------------------------------------------

Xbias vdd vss vcm vtap_hi vtap_lo ib_pump ib_tune ib_ring bias

* consumer diodes
* The three sizes put the outputs near the low, middle and high end of the
* consumers' diode voltages (0.25 to 0.45 V).
vsense_pump ib_pump   load_pump 0
vsense_tune ib_tune   load_tune 0
vsense_ring ib_ring   load_ring 0
Nload_pump  load_pump load_pump vss vss nmos_lvt nfin=4  l=40n
Nload_tune  load_tune load_tune vss vss nmos_lvt nfin=16 l=40n
Nload_ring  load_ring load_ring vss vss nmos_lvt nfin=1  l=20n

* -----------------------------------------------------------------------------
* Copy for the temperature sweep
* -----------------------------------------------------------------------------
* The ramp is zero at DC, so the sweep runs on a copy with a steady supply.
* Its loads are the input diodes of the pump, the V-to-I and the ring, so the
* tune and ring mixes are compared at their consumers' own voltages. The
* ramp's loads, 0.2 V apart, alone part them by 5% at ss, 125 C, with fast
* passives.

vsteady       steady      0           {vdd}
Xsteady       steady vss  steady_vcm  steady_hi  steady_lo  steady_pump  steady_tune  steady_ring  bias
vsteady_pump  steady_pump steady_load_pump 0
vsteady_tune  steady_tune steady_load_tune 0
vsteady_ring  steady_ring steady_load_ring 0
Nsteady_pump  steady_load_pump steady_load_pump vss vss nmos_lvt nfin=4  l=40n
Nsteady_tune  steady_load_tune steady_load_tune vss vss nmos_lvt nfin=16 l=40n
Nsteady_ring  steady_load_ring steady_load_ring vss vss nmos_lvt nfin=8  l=40n

* The operating point of the copy fails at ff and -40 C from a zero guess.
* Into the consumers' diodes it fails there at 0.665 V too, unless the CTAT
* start-up is also set in its started state. The PTAT start-up set so as
* well makes it fail at 0.735 V.
.nodeset v(xsteady.pgate)={vdd-0.3} v(xsteady.ngate)=0.25 v(xsteady.cpgate)={vdd-0.3}
+        v(xsteady.csense)=0.4 v(xsteady.cref)=0.2
+        v(xsteady.cstart_sense)={vdd} v(xsteady.cstart_drive)=0

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.options method=trap
.tran 10p {stop} 0 {max_step}

.control
save all @n.xbias.np_core[vdssat] @n.xbias.nn_wide[vdssat] @n.xbias.np_pump_ptat[vdssat]
+ @n.xbias.np_tune_ptat[vdssat] @n.xbias.np_ring_ptat[vdssat] @n.xbias.np_push_ptat[vdssat]
+ @n.xbias.nn_pull[vdssat] @n.xbias.np_cfeed[vdssat] @n.xbias.nc_follow[vdssat]
+ @n.xbias.nn_kick[ids] @n.xbias.np_invert[ids] @n.xbias.np_charge[ids]
+ @n.xbias.nn_ckick[ids] @n.xbias.np_cinvert[ids] @n.xbias.np_ccharge[ids]
run
wrdata bias_startup.txt v(vdd) i(vsense_pump) i(vsense_tune) i(vsense_ring)

* final values
let end        = length(time) - 1
let ib_pump_ua = i(vsense_pump)[end] * 1e6
let ib_tune_ua = i(vsense_tune)[end] * 1e6
let ib_ring_ua = i(vsense_ring)[end] * 1e6
let vload_lo_v = v(load_tune)[end]
let vload_hi_v = v(load_ring)[end]
let vcm_v      = v(vcm)[end]
let tap_hi_mv  = (v(vtap_hi)[end] - v(vcm)[end]) * 1e3
let tap_lo_mv  = (v(vcm)[end] - v(vtap_lo)[end]) * 1e3
let supply_ua  = -i(vdd)[end] * 1e6
let supply_v   = v(vdd)[end]
print ib_pump_ua ib_tune_ua ib_ring_ua vload_lo_v vload_hi_v vcm_v
print tap_hi_mv tap_lo_mv supply_ua supply_v

* saturation margins, |vds| - vdssat
let sat_core_mv   = (v(vdd)[end] - v(xbias.ngate)[end] - @n.xbias.np_core[vdssat][end]) * 1e3
let sat_wide_mv   = (v(xbias.pgate)[end] - v(xbias.degen)[end] - @n.xbias.nn_wide[vdssat][end]) * 1e3
let sat_pump_mv   = (v(vdd)[end] - v(ib_pump)[end] - @n.xbias.np_pump_ptat[vdssat][end]) * 1e3
let sat_tune_mv   = (v(vdd)[end] - v(ib_tune)[end] - @n.xbias.np_tune_ptat[vdssat][end]) * 1e3
let sat_ring_mv   = (v(vdd)[end] - v(ib_ring)[end] - @n.xbias.np_ring_ptat[vdssat][end]) * 1e3
let sat_push_mv   = (v(vdd)[end] - v(vtap_hi)[end] - @n.xbias.np_push_ptat[vdssat][end]) * 1e3
let sat_pull_mv   = (v(vtap_lo)[end] - @n.xbias.nn_pull[vdssat][end]) * 1e3
let sat_feed_mv   = (v(vdd)[end] - v(xbias.csense)[end] - @n.xbias.np_cfeed[vdssat][end]) * 1e3
let sat_follow_mv = (v(xbias.cpgate)[end] - v(xbias.cref)[end] - @n.xbias.nc_follow[vdssat][end]) * 1e3
print sat_core_mv sat_wide_mv sat_pump_mv sat_tune_mv sat_ring_mv sat_push_mv sat_pull_mv
print sat_feed_mv sat_follow_mv

* start-up legs once started
let startup_leg_na = (abs(@n.xbias.nn_kick[ids][end]) + abs(@n.xbias.np_invert[ids][end]) + abs(@n.xbias.np_charge[ids][end])
+ + abs(@n.xbias.nn_ckick[ids][end]) + abs(@n.xbias.np_cinvert[ids][end]) + abs(@n.xbias.np_ccharge[ids][end])) * 1e9
print startup_leg_na

let last_time = time[length(time)-1]
print last_time

* -----------------------------------------------------------------------------
* Mixes over temperature
* -----------------------------------------------------------------------------
* A sweep at the run's own process, supply and passives. Points 0, 13 and 33
* are -40, 25 and 125 C.
dc temp -40 125 5
let ring_mix_cold_ua = i(vsteady_ring)[0] * 1e6
let ring_mix_room_ua = i(vsteady_ring)[13] * 1e6
let ring_mix_hot_ua  = i(vsteady_ring)[33] * 1e6
let tune_mix_cold_ua = i(vsteady_tune)[0] * 1e6
let tune_mix_hot_ua  = i(vsteady_tune)[33] * 1e6
let flat_mix_cold_ua = i(vsteady_pump)[0] * 1e6
let flat_mix_room_ua = i(vsteady_pump)[13] * 1e6
let flat_mix_hot_ua  = i(vsteady_pump)[33] * 1e6
let sweep_cold_c     = "temp-sweep"[0]
let sweep_hot_c      = "temp-sweep"[33]
print ring_mix_cold_ua ring_mix_room_ua ring_mix_hot_ua tune_mix_cold_ua tune_mix_hot_ua
print flat_mix_cold_ua flat_mix_room_ua flat_mix_hot_ua sweep_cold_c sweep_hot_c
.endc
.end
