* =============================================================================
* bias.sp: PTAT and CTAT reference mixes, vcm and preset taps
* =============================================================================

.subckt bias vdd vss vcm vtap_hi vtap_lo ib_pump ib_tune ib_ring

* -----------------------------------------------------------------------------
* PTAT loop
* -----------------------------------------------------------------------------
* The pair runs near weak inversion, so the current is about dVgs/R. It rises
* from 8.3 uA at -40 C to 14.2 uA at 125 C (tt).

* pmos mirror
Np_diode          pgate pgate vdd vdd             pmos_lvt           nfin=8 l=40n m=3  $ 24 fins at 0.44 uA a fin, the density of every output unit
Np_core           ngate pgate vdd vdd             pmos_lvt           nfin=8 l=40n m=3  $ equal to the diode, 1:1 into the nmos diode

* nmos pair, 1:8
Nn_diode          ngate ngate vss vss             nmos_lvt           nfin=8 l=40n m=2  $ 16 fins: 0.6 uA a fin, near weak inversion
Nn_wide           pgate ngate degen vss           nmos_lvt           nfin=8 l=40n m=16 $ eight times the diode, 69 mV of dVgs at 10 uA
Rdegen            degen vss                       {6.9k*res_scale}                     $ 10 uA at tt from 69 mV

* -----------------------------------------------------------------------------
* CTAT loop
* -----------------------------------------------------------------------------
* Nc_follow holds the Vgs of the sense device across Rctat, so the current is
* Vgs/R. The sense device runs at 0.07 uA a fin, where its Vgs falls fastest
* with temperature, and the current falls from 13.4 uA at -40 C to 8.0 uA at
* 125 C (tt).

Np_cdiode         cpgate cpgate vdd vdd           pmos_lvt           nfin=8 l=40n m=3  $ 24 fins, the density of the PTAT diode
Np_cfeed          csense cpgate vdd vdd           pmos_lvt           nfin=8 l=40n m=3  $ 1:1, the sense device carries the resistor current
Nc_sense          csense cref vss vss             nmos_lvt           nfin=8 l=40n m=20 $ 160 fins: low density for a steep Vgs slope
Nc_follow         cpgate csense cref vss          nmos_lvt           nfin=8 l=40n      $ source follower onto Rctat, 0.1 V of Vds left at ss -40 C
Rctat             cref vss                        {18k*res_scale}                      $ 11.5 uA at tt from 0.19 V of Vgs

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* Each loop has its own. start_sense starts discharged and is charged by a
* copy of the loop current, so the kick stays on until the loop conducts and
* then draws only leakage. A supply dip to zero drains start_sense back
* through the charging device to about 0.2 V within 10 ns, low enough that
* the kick returns on the next ramp.
*
* At ff, 125 C and 0.665 V the leakage of the CTAT charging device alone
* lifted cstart_sense past the inverter's trip point during the supply ramp,
* so the CTAT loop stayed in its zero state. A PTAT copy now bleeds that node,
* and the CTAT kick holds until the CTAT current passes about a fifth of the
* PTAT current. The two legs then draw about 1 uA from vdd between them.

* ptat
Np_charge         start_sense pgate vdd vdd       pmos_lvt           nfin=1 l=40n  $ 1/24 copy, 0.4 uA: the kick holds until the loop conducts
Cstart            start_sense vss                 {10f*cap_scale}                  $ small, so the kick ends within 3 ns of the loop conducting
Np_invert         start_drive start_sense vdd vdd pmos_lvt           nfin=1 l=40n  $ minimum, drives only the kick gate
Nn_invert         start_drive start_sense vss vss nmos_lvt           nfin=1 l=40n  $ minimum, holds the kick off once started
Nn_kick           pgate start_drive ngate vss     nmos_lvt           nfin=2 l=20n  $ pulls pgate down and ngate up out of the zero state

* ctat
Np_ccharge        cstart_sense cpgate vdd vdd     pmos_lvt           nfin=8 l=40n  $ 1/3 copy, outruns the bleed once the CTAT loop conducts
Nn_cbleed         cstart_sense ngate vss vss      nmos_lvt           nfin=1 l=40n  $ 1/16 PTAT copy, outruns the charging device's leakage hot
Ccstart           cstart_sense vss                {10f*cap_scale}                  $ as Cstart
Np_cinvert        cstart_drive cstart_sense vdd vdd pmos_lvt         nfin=1 l=40n  $ minimum, drives only the kick gate
Nn_cinvert        cstart_drive cstart_sense vss vss nmos_lvt         nfin=1 l=40n  $ minimum, holds the kick off once started
Nn_ckick          cpgate cstart_drive csense vss  nmos_lvt           nfin=2 l=20n  $ pulls cpgate down and the follower gate up

* -----------------------------------------------------------------------------
* Ring mix
* -----------------------------------------------------------------------------
* Mostly CTAT, so that the ring's tail current falls by as much as its
* devices speed up: 10.9 uA at -40 C, 9.9 uA at 25 C, 8.1 uA at 125 C (tt).

Np_ring_ptat      ib_ring pgate vdd vdd           pmos_lvt           nfin=4  l=40n  $ 1.7 uA at tt, lifts the hot end where the CTAT part falls fastest
Np_ring_ctat      ib_ring cpgate vdd vdd          pmos_lvt           nfin=17 l=40n  $ 8.2 uA at tt, sets the fall with temperature
Np_tune_ptat      ib_tune pgate vdd vdd           pmos_lvt           nfin=4  l=40n  $ as the ring, so the fine range keeps its share of the tail
Np_tune_ctat      ib_tune cpgate vdd vdd          pmos_lvt           nfin=17 l=40n  $ as the ring

* -----------------------------------------------------------------------------
* Flat mix
* -----------------------------------------------------------------------------
* PTAT and CTAT in the ratio that cancels their slopes, 9.6 uA within 1% over
* -40 to 125 C. Pump and taps take the same mix, so the trim cancels it.

Np_pump_ptat      ib_pump pgate vdd vdd           pmos_lvt           nfin=10 l=40n  $ 4.4 uA at tt, rises as fast as the CTAT part falls
Np_pump_ctat      ib_pump cpgate vdd vdd          pmos_lvt           nfin=11 l=40n  $ 5.3 uA at tt
Np_flat_ptat      flat_gate pgate vdd vdd         pmos_lvt           nfin=10 l=40n  $ copy of the pump mix for the pull side
Np_flat_ctat      flat_gate cpgate vdd vdd        pmos_lvt           nfin=11 l=40n  $ copy of the pump mix for the pull side
Nn_flat           flat_gate flat_gate vss vss     nmos_lvt           nfin=8  l=40n m=2  $ 0.6 uA a fin, as the pull device

* -----------------------------------------------------------------------------
* Vcm and preset taps
* -----------------------------------------------------------------------------
* The push and pull currents are equal, so no net current enters vcm. A tap
* is a (Vgs or dVgs)/R current through a resistor of the same kind, so it does
* not move with res_scale.

Rdivide_top       vdd vcm                         {4k*res_scale}                   $ 2 kOhm Thevenin at vcm, 87 uA
Rdivide_bottom    vcm vss                         {4k*res_scale}                   $ equal to the top, vcm = vdd/2

* push into vtap_hi
Np_push_ptat      vtap_hi pgate vdd vdd           pmos_lvt           nfin=10 l=40n  $ the pump mix, 48 mV across Rtap_hi
Np_push_ctat      vtap_hi cpgate vdd vdd          pmos_lvt           nfin=11 l=40n  $ the pump mix
Rtap_hi           vtap_hi vcm                     {5k*res_scale}                   $ 48 mV at 9.6 uA, 7 kOhm source with vcm

* pull from vtap_lo
Nn_pull           vtap_lo flat_gate vss vss       nmos_lvt           nfin=8 l=40n m=2  $ 1:1 with Nn_flat
Rtap_lo           vcm vtap_lo                     {5k*res_scale}                   $ equal to Rtap_hi

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

Cwire_pgate        pgate vss                      {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_ngate        ngate vss                      {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_degen        degen vss                      {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_cpgate       cpgate vss                     {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_csense       csense vss                     {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_cref         cref vss                       {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_flat_gate    flat_gate vss                  {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_start_sense  start_sense vss                {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_start_drive  start_drive vss                {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_cstart_sense cstart_sense vss               {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_cstart_drive cstart_drive vss               {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_vcm          vcm vss                        {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_vtap_hi      vtap_hi vss                    {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_vtap_lo      vtap_lo vss                    {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_ib_pump      ib_pump vss                    {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_ib_tune      ib_tune vss                    {0.15f*wire_scale}               $ 0.15 fF a net
Cwire_ib_ring      ib_ring vss                    {0.15f*wire_scale}               $ 0.15 fF a net

.ends bias
