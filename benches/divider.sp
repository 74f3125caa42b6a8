* divider: clk cycles between div_out edges at one frequency and code
* =============================================================================
* divider.sp: divider counting bench
* =============================================================================

* run settings
.param fclk=4g code=16 tstop=20n
.param tclk={1/fclk} edge={0.1/fclk}

* bench driver, INVx1 then INVx2 sizes
.subckt drive vdd vss in out
Np1 mid in  vdd vdd pmos_lvt nfin=3 l=20n
Nn1 mid in  vss vss nmos_lvt nfin=3 l=20n
Np2 out mid vdd vdd pmos_lvt nfin=6 l=20n
Nn2 out mid vss vss nmos_lvt nfin=6 l=20n
cw1 mid vss {0.15f*wire_scale}
cw2 out vss {0.15f*wire_scale}
.ends drive

* supplies, the divider on its own
vdd      vdd      0 {vdd}
vdiv     vdd_div  0 {vdd}

* clock through a real driver, starting at 1 ns
vclk     clk_src  0 pulse(0 {vdd} 1n {edge} {edge} {tclk/2-edge} {tclk})
xclk     vdd 0 clk_src clk drive

* modulus code, N in binary
vm0      c0 0 {vdd*(code-2*floor(code/2))}
vm1      c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vm2      c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vm3      c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vm4      c4 0 {vdd*floor(code/16)}
rm0      c0 mod0 1k
rm1      c1 mod1 1k
rm2      c2 mod2 1k
rm3      c3 mod3 1k
rm4      c4 mod4 1k

* divider under test
xdiv     vdd_div 0 clk mod0 mod1 mod2 mod3 mod4 div_out divider

* PFD input load
Npl      fb_in div_out vdd vdd pmos_lvt nfin=2 l=20n
Nnl      fb_in div_out 0   0   nmos_lvt nfin=2 l=20n
cfb      fb_in 0 {0.15f*wire_scale}

* The run starts with uic, because the operating point of the dynamic flops
* can fail at ff and -40 C even from the divider's power-up state.  Keep the
* step at 1 ps or less: at 4 ps the driver's mid node stalls at ff.
.options method=trap
.tran {min(1p,tclk/100)} {tstop} 0 {min(1p,tclk/100)} uic
.meas tran divider_current avg i(vdiv) from=1n to={tstop}

* In batch mode ngspice runs the netlist's analysis again after the control
* block when the deck holds a .meas line, so the block ends with quit.
.control
run
wrdata divider.dat v(clk) v(div_out)
let last_time = time[length(time)-1]
print last_time
quit
.endc
.end
