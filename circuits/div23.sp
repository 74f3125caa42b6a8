* =============================================================================
* div23.sp: TSPC divide-by-2/3 cell
* =============================================================================

.subckt div23 vdd vss clk p modin fo modout

* program bit
Nppb  pb    p     vdd   vdd pmos_lvt nfin=1 l=20n   $ minimum, the code is static
Nnpb  pb    p     vss   vss nmos_lvt nfin=1 l=20n   $ minimum, the code is static

* count flop, first stage: x1 = not(qb and (mb or pb)) while clk low
Np1q  a1    qb    vdd   vdd pmos_lvt nfin=3 l=20n   $ toggle path, sets the cell speed
Np1m  a2    mb    vdd   vdd pmos_lvt nfin=3 l=20n   $ swallow path, 3 fins for a three-high stack
Np1p  a1    pb    a2    vdd pmos_lvt nfin=3 l=20n   $ swallow path, 3 fins for a three-high stack
Np1c  x1    clk   a1    vdd pmos_lvt nfin=3 l=20n   $ next to x1 so that a1 cannot share charge onto it
Nn1q  x1    qb    n1    vss nmos_lvt nfin=2 l=20n   $ two-high, fast enough past 15 GHz at tt
Nn1m  n1    mb    vss   vss nmos_lvt nfin=2 l=20n   $ two-high, fast enough past 15 GHz at tt
Nn1p  n1    pb    vss   vss nmos_lvt nfin=2 l=20n   $ two-high, fast enough past 15 GHz at tt

* count flop, second stage: y1 precharged while clk low
Np2   y1    clk   vdd   vdd pmos_lvt nfin=2 l=20n   $ precharge within half a cycle
Nn2x  y1    x1    n2    vss nmos_lvt nfin=3 l=20n   $ stronger than stage three, keeps the qb dip short
Nn2c  n2    clk   vss   vss nmos_lvt nfin=3 l=20n   $ stronger than stage three, keeps the qb dip short

* count flop, third stage: qb
Np3   qb    y1    vdd   vdd pmos_lvt nfin=2 l=20n   $ drives the output inverter and stage one
Nn3y  qb    y1    n3    vss nmos_lvt nfin=2 l=20n   $ weaker than stage two, limits the qb dip
Nn3c  n3    clk   vss   vss nmos_lvt nfin=2 l=20n   $ weaker than stage two, limits the qb dip

* qb keeper
Npk1  qb    fo    vdd   vdd pmos_lvt nfin=1 l=40n   $ weak, holds qb through long clock-low phases
Nnk1  qb    fo    vss   vss nmos_lvt nfin=1 l=40n   $ weak, holds qb through long clock-low phases

* cell output, clock of the next cell
Npo   fo    qb    vdd   vdd pmos_lvt nfin=2 l=20n   $ drives the next cell clock
Nno   fo    qb    vss   vss nmos_lvt nfin=2 l=20n   $ drives the next cell clock

* modulus flop, first stage: x2 = not(modin and fo) while clk low
Np4m  a3    modin vdd   vdd pmos_lvt nfin=2 l=20n   $ two-high, off the toggle path
Np4q  a3    fo    vdd   vdd pmos_lvt nfin=2 l=20n   $ two-high, off the toggle path
Np4c  x2    clk   a3    vdd pmos_lvt nfin=2 l=20n   $ next to x2 so that a3 cannot share charge onto it
Nn4m  x2    modin n4    vss nmos_lvt nfin=2 l=20n   $ two-high, off the toggle path
Nn4q  n4    fo    vss   vss nmos_lvt nfin=2 l=20n   $ two-high, off the toggle path

* modulus flop, second stage
Np5   y2    clk   vdd   vdd pmos_lvt nfin=2 l=20n   $ precharge within half a cycle
Nn5x  y2    x2    n5    vss nmos_lvt nfin=2 l=20n   $ evaluate within half a cycle
Nn5c  n5    clk   vss   vss nmos_lvt nfin=2 l=20n   $ evaluate within half a cycle

* modulus flop, third stage: mb
Np6   mb    y2    vdd   vdd pmos_lvt nfin=2 l=20n   $ drives stage one and the inverter
Nn6y  mb    y2    n6    vss nmos_lvt nfin=2 l=20n   $ no stronger than stage two, limits the mb dip
Nn6c  n6    clk   vss   vss nmos_lvt nfin=2 l=20n   $ no stronger than stage two, limits the mb dip

* mb keeper
Npk2  mb    modout vdd  vdd pmos_lvt nfin=1 l=40n   $ weak, holds mb through long clock-low phases
Nnk2  mb    modout vss  vss nmos_lvt nfin=1 l=40n   $ weak, holds mb through long clock-low phases

* modulus out
Npm   modout mb   vdd   vdd pmos_lvt nfin=2 l=20n   $ drives the previous cell
Nnm   modout mb   vss   vss nmos_lvt nfin=2 l=20n   $ drives the previous cell

* wire load
Cw1  pb     vss {0.15f*wire_scale}
Cw2  a1     vss {0.15f*wire_scale}
Cw3  a2     vss {0.15f*wire_scale}
Cw4  x1     vss {0.15f*wire_scale}
Cw5  n1     vss {0.15f*wire_scale}
Cw6  y1     vss {0.15f*wire_scale}
Cw7  n2     vss {0.15f*wire_scale}
Cw8  qb     vss {0.15f*wire_scale}
Cw9  n3     vss {0.15f*wire_scale}
Cw10 fo     vss {0.15f*wire_scale}
Cw11 a3     vss {0.15f*wire_scale}
Cw12 x2     vss {0.15f*wire_scale}
Cw13 n4     vss {0.15f*wire_scale}
Cw14 y2     vss {0.15f*wire_scale}
Cw15 n5     vss {0.15f*wire_scale}
Cw16 mb     vss {0.15f*wire_scale}
Cw17 n6     vss {0.15f*wire_scale}
Cw18 modout vss {0.15f*wire_scale}

.ends div23
