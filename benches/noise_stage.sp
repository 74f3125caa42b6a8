noise_stage: one ring stage held at a point of its cycle
* =============================================================================
* noise_stage.sp: ring stage noise current and bias transfers at one bias point
* =============================================================================
* The node voltages (vin_p to vbias_slow) and band come from rxpll/noise.py,
* read from the kicked ring run at one phase of the cycle. The outputs are
* held through 0 V sources, so diff is half the difference of the currents
* that the stage drives into out_p and out_n (1 V a A).
.param vin_p=0.35 vin_n=0.35 vff_p=0.35 vff_n=0.35 vout_p=0.35 vout_n=0.35
.param vbias_main=0.3 vbias_load=0.3 vbias_fast=0.3 vbias_slow=0.3

vdd      vdd   0  {vdd}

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

* -----------------------------------------------------------------------------
* Held inputs and bias
* -----------------------------------------------------------------------------
vin_p       in_p       0  {vin_p}  ac 1
vin_n       in_n       0  {vin_n}
vff_p       ff_p       0  {vff_p}
vff_n       ff_n       0  {vff_n}
vbias_main  bias_main  0  {vbias_main}
vbias_load  bias_load  0  {vbias_load}
vbias_fast  bias_fast  0  {vbias_fast}
vbias_slow  bias_slow  0  {vbias_slow}

* -----------------------------------------------------------------------------
* Held outputs and current sense
* -----------------------------------------------------------------------------
vhold_p   hold_p  0       {vout_p}
vsense_p  out_p   hold_p  0
vhold_n   hold_n  0       {vout_n}
vsense_n  out_n   hold_n  0
hhalf_p   half_p  0       vsense_p   0.5
hdiff     diff    half_p  vsense_n  -0.5

xstage   vdd  0  in_p  in_n  ff_p  ff_n  out_p  out_n  bias_main  bias_load  bias_fast  bias_slow
+        band0  band1  band2  band3  band4  ring_stage

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The last argument of noise asks for each device's own spectrum, which the
* budget splits into flicker and white parts. KLU breaks noise analysis, so
* the default solver is kept.
.control
op
noise v(diff) vin_p dec 8 1e3 1e11 1
set filetype=ascii
setplot noise1
write stage_noise.raw
tf v(diff) vbias_main
let t_main = transfer_function
print t_main
tf v(diff) vbias_load
let t_load = transfer_function
print t_load
tf v(diff) vbias_fast
let t_fast = transfer_function
print t_fast
tf v(diff) vbias_slow
let t_slow = transfer_function
print t_slow
quit
.endc
.end
