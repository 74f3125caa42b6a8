* =============================================================================
* div_load.sp: dummy divider clock input with its load
* =============================================================================

.subckt div_load vdd vss in

* clock input stage, as in the divider
Npi   ckb   in    vdd   vdd pmos_lvt nfin=3  l=20n   $ same as the divider input
Nni   ckb   in    vss   vss nmos_lvt nfin=3  l=20n   $ same as the divider input
Npd   ck    ckb   vdd   vdd pmos_lvt nfin=6  l=20n   $ same as the divider clock driver
Nnd   ck    ckb   vss   vss nmos_lvt nfin=6  l=20n   $ same as the divider clock driver

* clock gates of cell 0 and the retime flop
Npg   vdd   ck    vdd   vdd pmos_lvt nfin=13 l=20n   $ gate area of the thirteen clocked pmos fins
Nng   vss   ck    vss   vss nmos_lvt nfin=14 l=20n   $ gate area of the fourteen clocked nmos fins

* wire load
Cw1  ckb     vss {0.15f*wire_scale}
Cw2  ck      vss {0.15f*wire_scale}

.ends div_load
