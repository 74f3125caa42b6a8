* =============================================================================
* tune_vi.sp: differential tune voltage to ring tune currents
* =============================================================================

.subckt tune_vi vdd vss ctrl_p ctrl_n ib_tune itune_p itune_n

* -----------------------------------------------------------------------------
* Output bias
* -----------------------------------------------------------------------------
* Each output gets a fixed I0 from the bias and the difference of the pair's
* currents with both signs, so itune_p + itune_n = 2 I0 whatever the pair's
* sinks do. No input pair keeps its sinks saturated with a gate 0.13 V from a
* rail (ss), so near the bottom of the control range they leave saturation
* and move only the split.
Nbias       ib_tune    ib_tune    vss  vss  nmos_lvt  nfin=16  l=40n  $ 10 uA from the bias at 0.6 uA a fin, the sinks' density
Ncopy       reference  ib_tune    vss  vss  nmos_lvt  nfin=16  l=40n  $ 1:1, 10 uA into the pmos reference
Nreference  reference  reference  vdd  vdd  pmos_lvt  nfin=4   l=40n  $ 2.5 uA a fin, the density of the output sources
Nsource_p   itune_p    reference  vdd  vdd  pmos_lvt  nfin=14  l=40n  $ 3.5:1, I0 = 35 uA, the ring's mid-tune current
Nsource_n   itune_n    reference  vdd  vdd  pmos_lvt  nfin=14  l=40n  $ matches Nsource_p

* -----------------------------------------------------------------------------
* Degenerated pair
* -----------------------------------------------------------------------------
* Most of the degeneration is two nmos in triode with their gates on vdd,
* whose resistance rises with temperature. The pair's gain over I0 then falls
* by 13 to 20% from -40 to 125 C at every process, against the ring's own
* rise of about 23%, so the crossover holds when the trim is frozen. The sinks
* must stay saturated at mid-scale, because at ss -40 C their triode
* conductance shunted the degeneration and made that slope depend on process.
Nsink_p   source_p     ib_tune  vss          vss  nmos_lvt   nfin=32  l=40n  $ twice the diode, 20 uA a side at low density
Nsink_n   source_n     ib_tune  vss          vss  nmos_lvt   nfin=32  l=40n  $ matches Nsink_p
Ninput_p  drain_p      ctrl_p   source_p     vss  nmos_slvt  nfin=64  l=40n  $ 0.3 uA a fin and slvt keep Vgs low for the sinks
Ninput_n  drain_n      ctrl_n   source_n     vss  nmos_slvt  nfin=64  l=40n  $ matches Ninput_p
Rdegen    source_p     degen_a  {4k*res_scale}                               $ 12.6 kOhm in all at tt 25 C with the two devices
Ndegen_a  degen_a      vdd      degen_b      vss  nmos_lvt   nfin=2   l=40n  $ triode, 4.3 kOhm at tt 25 C, 3.6 to 5.7 kOhm over -40..125 C
Ndegen_b  degen_b      vdd      source_n     vss  nmos_lvt   nfin=2   l=40n  $ matches Ndegen_a, in series so each takes half the swing

* -----------------------------------------------------------------------------
* Difference mirrors
* -----------------------------------------------------------------------------
* itune_p = I0 + ip - in and itune_n = I0 + in - ip.
Ndiode_p     drain_p   drain_p   vdd  vdd  pmos_lvt  nfin=16 l=40n  $ 1.25 uA a fin: low Vsg keeps the input drains high
Ndiode_n     drain_n   drain_n   vdd  vdd  pmos_lvt  nfin=16 l=40n  $ matches Ndiode_p
Nout_p       itune_p   drain_p   vdd  vdd  pmos_lvt  nfin=16 l=40n  $ 1:1, adds ip to itune_p
Nout_n       itune_n   drain_n   vdd  vdd  pmos_lvt  nfin=16 l=40n  $ matches Nout_p
Nsplit_p     cross_p   drain_p   vdd  vdd  pmos_lvt  nfin=16 l=40n  $ 1:1, ip into the cross diode
Nsplit_n     cross_n   drain_n   vdd  vdd  pmos_lvt  nfin=16 l=40n  $ matches Nsplit_p
Ncross_p     cross_p   cross_p   vss  vss  nmos_lvt  nfin=8  l=40n  $ near the ring diodes' density, so its drain sits near theirs
Ncross_n     cross_n   cross_n   vss  vss  nmos_lvt  nfin=8  l=40n  $ matches Ncross_p
Nsubtract_p  itune_n   cross_p   vss  vss  nmos_lvt  nfin=8  l=40n  $ 1:1, takes ip from itune_n
Nsubtract_n  itune_p   cross_n   vss  vss  nmos_lvt  nfin=8  l=40n  $ matches Nsubtract_p

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cwire_reference  reference  vss  {0.15f*wire_scale}
Cwire_source_p   source_p   vss  {0.15f*wire_scale}
Cwire_source_n   source_n   vss  {0.15f*wire_scale}
Cwire_degen_a    degen_a    vss  {0.15f*wire_scale}
Cwire_degen_b    degen_b    vss  {0.15f*wire_scale}
Cwire_drain_p    drain_p    vss  {0.15f*wire_scale}
Cwire_drain_n    drain_n    vss  {0.15f*wire_scale}
Cwire_cross_p    cross_p    vss  {0.15f*wire_scale}
Cwire_cross_n    cross_n    vss  {0.15f*wire_scale}
Cwire_itune_p    itune_p    vss  {0.15f*wire_scale}
Cwire_itune_n    itune_n    vss  {0.15f*wire_scale}

.ends tune_vi
