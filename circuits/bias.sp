* =============================================================================
* bias.sp: resistor-referenced bias currents, vcm and preset taps
* =============================================================================

.subckt bias vdd vss vcm vtap_hi vtap_lo ib_pump ib_tune ib_ring

* -----------------------------------------------------------------------------
* Reference loop
* -----------------------------------------------------------------------------
* The pair runs near weak inversion, so the current is about dVgs/R and a tap
* (current times a resistor of the same kind) does not move with res_scale.
* dVgs is PTAT, so the current and the taps rise with temperature.

* pmos mirror
Np_diode1         pgate pgate vdd vdd             pmos_lvt           nfin=8 l=40n  $ 3 x 8 fins: low vdssat, outputs saturated up to 0.45 V at ss
Np_diode2         pgate pgate vdd vdd             pmos_lvt           nfin=8 l=40n  $ 3 x 8 fins: low vdssat, outputs saturated up to 0.45 V at ss
Np_diode3         pgate pgate vdd vdd             pmos_lvt           nfin=8 l=40n  $ 3 x 8 fins: low vdssat, outputs saturated up to 0.45 V at ss
Np_core1          ngate pgate vdd vdd             pmos_lvt           nfin=8 l=40n  $ equal to the diode, 1:1 into the nmos diode
Np_core2          ngate pgate vdd vdd             pmos_lvt           nfin=8 l=40n  $ equal to the diode, 1:1 into the nmos diode
Np_core3          ngate pgate vdd vdd             pmos_lvt           nfin=8 l=40n  $ equal to the diode, 1:1 into the nmos diode

* nmos pair, 1:8
Nn_diode1         ngate ngate vss vss             nmos_lvt           nfin=8 l=40n  $ 16 fins: 0.6 uA a fin, near weak inversion
Nn_diode2         ngate ngate vss vss             nmos_lvt           nfin=8 l=40n  $ 16 fins: 0.6 uA a fin, near weak inversion
Nn_wide1          pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide2          pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide3          pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide4          pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide5          pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide6          pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide7          pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide8          pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide9          pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide10         pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide11         pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide12         pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide13         pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide14         pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide15         pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Nn_wide16         pgate ngate degen vss           nmos_lvt           nfin=8 l=40n  $ eight times the diode, 69 mV of dVgs at 10 uA
Rdegen            degen vss                       {6.9k*res_scale}                 $ 10 uA at tt from 69 mV

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* start_sense starts discharged and is charged by a copy of the bias current,
* so the kick stays on until the loop conducts and then draws only leakage.
* A supply dip to zero drains start_sense back through Np_charge to about
* 0.2 V within 10 ns, low enough that the kick returns on the next ramp.

Np_charge         start_sense pgate vdd vdd       pmos_lvt           nfin=1 l=40n  $ 1/24 copy, 0.4 uA: the kick holds until the loop conducts
Cstart            start_sense vss                 {10f*cap_scale}                  $ small, so the kick ends within 3 ns of the loop conducting
Np_invert         start_drive start_sense vdd vdd pmos_lvt           nfin=1 l=40n  $ minimum, drives only the kick gate
Nn_invert         start_drive start_sense vss vss nmos_lvt           nfin=1 l=40n  $ minimum, holds the kick off once started
Nn_kick           pgate start_drive ngate vss     nmos_lvt           nfin=2 l=20n  $ pulls pgate down and ngate up out of the zero state

* -----------------------------------------------------------------------------
* Current outputs
* -----------------------------------------------------------------------------

* pump
Np_pump1          ib_pump pgate vdd vdd           pmos_lvt           nfin=8 l=40n  $ 1:1 with the diode units, 10 uA out
Np_pump2          ib_pump pgate vdd vdd           pmos_lvt           nfin=8 l=40n  $ 1:1 with the diode units, 10 uA out
Np_pump3          ib_pump pgate vdd vdd           pmos_lvt           nfin=8 l=40n  $ 1:1 with the diode units, 10 uA out

* tune
Np_tune1          ib_tune pgate vdd vdd           pmos_lvt           nfin=8 l=40n  $ 1:1 with the diode units, 10 uA out
Np_tune2          ib_tune pgate vdd vdd           pmos_lvt           nfin=8 l=40n  $ 1:1 with the diode units, 10 uA out
Np_tune3          ib_tune pgate vdd vdd           pmos_lvt           nfin=8 l=40n  $ 1:1 with the diode units, 10 uA out

* ring
Np_ring1          ib_ring pgate vdd vdd           pmos_lvt           nfin=8 l=40n  $ 1:1 with the diode units, 10 uA out
Np_ring2          ib_ring pgate vdd vdd           pmos_lvt           nfin=8 l=40n  $ 1:1 with the diode units, 10 uA out
Np_ring3          ib_ring pgate vdd vdd           pmos_lvt           nfin=8 l=40n  $ 1:1 with the diode units, 10 uA out

* -----------------------------------------------------------------------------
* Vcm and preset taps
* -----------------------------------------------------------------------------
* The push and pull currents are equal, so no net current enters vcm.

Rdivide_top       vdd vcm                         {4k*res_scale}                   $ 2 kOhm Thevenin at vcm, 87 uA
Rdivide_bottom    vcm vss                         {4k*res_scale}                   $ equal to the top, vcm = vdd/2

* push into vtap_hi
Np_push1          vtap_hi pgate vdd vdd           pmos_lvt           nfin=8 l=40n  $ 1:1 with the diode units, 10 uA push
Np_push2          vtap_hi pgate vdd vdd           pmos_lvt           nfin=8 l=40n  $ 1:1 with the diode units, 10 uA push
Np_push3          vtap_hi pgate vdd vdd           pmos_lvt           nfin=8 l=40n  $ 1:1 with the diode units, 10 uA push
Rtap_hi           vtap_hi vcm                     {5k*res_scale}                   $ 50 mV at 10 uA, 7 kOhm source with vcm

* pull from vtap_lo
Nn_pull1          vtap_lo ngate vss vss           nmos_lvt           nfin=8 l=40n  $ 1:1 with the nmos diode units, 10 uA pull
Nn_pull2          vtap_lo ngate vss vss           nmos_lvt           nfin=8 l=40n  $ 1:1 with the nmos diode units, 10 uA pull
Rtap_lo           vcm vtap_lo                     {5k*res_scale}                   $ equal to Rtap_hi

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

Cwire_pgate       pgate vss                       {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_ngate       ngate vss                       {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_degen       degen vss                       {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_start_sense start_sense vss                 {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_start_drive start_drive vss                 {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_vcm         vcm vss                         {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_vtap_hi     vtap_hi vss                     {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_vtap_lo     vtap_lo vss                     {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_ib_pump     ib_pump vss                     {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_ib_tune     ib_tune vss                     {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_ib_ring     ib_ring vss                     {0.15f*wire_scale}               $ 0.15 fF a net

.ends bias
