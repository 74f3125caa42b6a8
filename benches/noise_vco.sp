noise_vco: bias, V-to-I and ring bias nodes as frequency noise
* =============================================================================
* noise_vco.sp: frequency noise of the ring's bias and tune nodes
* =============================================================================
* band, tune and the sensitivities c_main, c_load, c_fast and c_slow (Hz/V of
* each ring bias node, summed over the four stages) come from rxpll/noise.py.
* fn carries the frequency deviation that the node noise makes (1 V a Hz).
.param c_main=0 c_load=0 c_fast=0 c_slow=0

vdd      vdd       0  {vdd}
vring    vdd_ring  0  {vdd}

* -----------------------------------------------------------------------------
* Band code
* -----------------------------------------------------------------------------
.param bit0 = {floor(band/1)  - 2*floor(band/2)}
.param bit1 = {floor(band/2)  - 2*floor(band/4)}
.param bit2 = {floor(band/4)  - 2*floor(band/8)}
.param bit3 = {floor(band/8)  - 2*floor(band/16)}
.param bit4 = {floor(band/16) - 2*floor(band/32)}

vband0   band0  0  {vdd*bit0}
vband1   band1  0  {vdd*bit1}
vband2   band2  0  {vdd*bit2}
vband3   band3  0  {vdd*bit3}
vband4   band4  0  {vdd*bit4}

* start-up switches off, through the driver's resistance as elsewhere
vstart   start_code  0           0
rstart   start_code  bias_start  1k

* -----------------------------------------------------------------------------
* Tune
* -----------------------------------------------------------------------------
* The control pair is held at the lock tune. The filter's own noise is
* counted apart, so no resistor sits in front of the V-to-I here.
vctrl_n  ctrl_n  0       {vdd/2-tune/2}
vtune    ctrl_p  ctrl_n  {tune}  ac 1

* -----------------------------------------------------------------------------
* Bias, V-to-I and ring
* -----------------------------------------------------------------------------
xbias    vdd       0  vcm     vtap_hi  vtap_lo  ib_pump  ib_tune  ib_ring  bias
npump    ib_pump   ib_pump    0        0        nmos_lvt  nfin=4  l=40n
xtune    vdd_ring  0  ctrl_p  ctrl_n   ib_tune  itune_p  itune_n  tune_vi
xring    vdd_ring  0  itune_p itune_n  ib_ring  band0  band1  band2  band3  band4
+        p0  p1  p2  p3  p4  p5  p6  p7  bias_start  ring

* A behavioural source here crashes the noise analysis, so the sum is a chain
* of controlled sources.
efn_main  fn_main  0        xring.tail_gate  0  {c_main}
efn_load  fn_load  fn_main  xring.load_gate  0  {c_load}
efn_fast  fn_fast  fn_load  itune_p          0  {c_fast}
efn       fn       fn_fast  itune_n          0  {c_slow}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.nodeset v(p0)={vdd/2} v(p1)={vdd/2} v(p2)={vdd/2} v(p3)={vdd/2}
+        v(p4)={vdd/2} v(p5)={vdd/2} v(p6)={vdd/2} v(p7)={vdd/2}
.options rshunt=1e10

.control
op
noise v(fn) vtune dec 8 1e3 1e10 1
setplot noise1
set filetype=ascii
write vco_noise.raw
* tf crashes after noise in this deck, so the slope is a 1 kHz ac point
ac lin 1 1e3 1e3
let kvco_nodes = real(v(fn))
print kvco_nodes
quit
.endc
.end
