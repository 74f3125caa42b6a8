* =============================================================================
* divider.sp: four-cell 2/3 chain, N = 8 to 31
* =============================================================================

.subckt divider vdd vss clk mod0 mod1 mod2 mod3 mod4 div_out

* clock input stage, copied in div_load
Npi   ckb   clk   vdd   vdd pmos_lvt nfin=3 l=20n   $ INVx1 input, same load on every phase
Nni   ckb   clk   vss   vss nmos_lvt nfin=3 l=20n   $ INVx1 input, same load on every phase
Npd   ck    ckb   vdd   vdd pmos_lvt nfin=6 l=20n   $ drives twelve clock gates of cell 0 and retime
Nnd   ck    ckb   vss   vss nmos_lvt nfin=6 l=20n   $ drives twelve clock gates of cell 0 and retime

* 2/3 chain
xc0   vdd vss ck  mod0 m1 f0 m0 div23
xc1   vdd vss f0  mod1 m2 f1 m1 div23
xc2   vdd vss f1  mod2 e2 f2 m2 div23
xc3   vdd vss f2  mod3 vdd f3 m3 div23

* range extension: e2 = m3 or not mod4
Npx   m3b   m3    vdd   vdd pmos_lvt nfin=1 l=20n   $ minimum, runs at an eighth of the clock
Nnx   m3b   m3    vss   vss nmos_lvt nfin=1 l=20n   $ minimum, runs at an eighth of the clock
Npe1  e2    mod4  vdd   vdd pmos_lvt nfin=2 l=20n   $ drives modin of cell 2 like a cell output
Npe2  e2    m3b   vdd   vdd pmos_lvt nfin=2 l=20n   $ drives modin of cell 2 like a cell output
Nne1  e2    mod4  ne    vss nmos_lvt nfin=2 l=20n   $ drives modin of cell 2 like a cell output
Nne2  ne    m3b   vss   vss nmos_lvt nfin=2 l=20n   $ drives modin of cell 2 like a cell output

* retime flop: m0 sampled by the cell 0 clock
Np7   a7    m0    vdd   vdd pmos_lvt nfin=2 l=20n   $ as the modulus flop of a cell
Np7c  x7    ck    a7    vdd pmos_lvt nfin=2 l=20n   $ next to x7 so that a7 cannot share charge onto it
Nn7   x7    m0    vss   vss nmos_lvt nfin=2 l=20n   $ as the modulus flop of a cell
Np8   y7    ck    vdd   vdd pmos_lvt nfin=2 l=20n   $ precharge within half a cycle
Nn8x  y7    x7    n8    vss nmos_lvt nfin=3 l=20n   $ fast evaluate keeps the rb dip short
Nn8c  n8    ck    vss   vss nmos_lvt nfin=3 l=20n   $ fast evaluate keeps the rb dip short
Np9   rb    y7    vdd   vdd pmos_lvt nfin=2 l=20n   $ drives the output inverter
Nn9y  rb    y7    n9    vss nmos_lvt nfin=2 l=20n   $ weaker than stage two, limits the rb dip
Nn9c  n9    ck    vss   vss nmos_lvt nfin=2 l=20n   $ weaker than stage two, limits the rb dip

* rb keeper
Npk   rb    div_out vdd vdd pmos_lvt nfin=1 l=40n   $ weak, holds rb through long clock-low phases
Nnk   rb    div_out vss vss nmos_lvt nfin=1 l=40n   $ weak, holds rb through long clock-low phases

* output to the PFD input
Npo   div_out rb  vdd   vdd pmos_lvt nfin=3 l=20n   $ clean edge into the PFD buffer
Nno   div_out rb  vss   vss nmos_lvt nfin=3 l=20n   $ clean edge into the PFD buffer

* power-up state
* The latched outputs start low in a transient.  An operating point otherwise
* leaves each keeper latch at its metastable point and seldom converges at ff
* and -40 C.
.ic v(f0)=0 v(f1)=0 v(f2)=0 v(f3)=0 v(m0)=0 v(m1)=0 v(m2)=0 v(m3)=0 v(div_out)=0

* wire load
Cw1  ckb     vss {0.15f*wire_scale}
Cw2  ck      vss {0.15f*wire_scale}
Cw3  f0      vss {0.15f*wire_scale}
Cw4  f1      vss {0.15f*wire_scale}
Cw5  f2      vss {0.15f*wire_scale}
Cw6  f3      vss {0.15f*wire_scale}
Cw7  m0      vss {0.15f*wire_scale}
Cw8  m1      vss {0.15f*wire_scale}
Cw9  m2      vss {0.15f*wire_scale}
Cw10 m3      vss {0.15f*wire_scale}
Cw11 m3b     vss {0.15f*wire_scale}
Cw12 e2      vss {0.15f*wire_scale}
Cw13 ne      vss {0.15f*wire_scale}
Cw14 x7      vss {0.15f*wire_scale}
Cw15 a7      vss {0.15f*wire_scale}
Cw16 y7      vss {0.15f*wire_scale}
Cw17 n8      vss {0.15f*wire_scale}
Cw18 rb      vss {0.15f*wire_scale}
Cw19 n9      vss {0.15f*wire_scale}
Cw20 div_out vss {0.15f*wire_scale}

.ends divider
