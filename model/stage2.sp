* pbuf model fit: stage 2 alone, out held at 1.9 V and out1 driven

Vdd vdd 0 {vdd}
Vss vss 0 0
Xref vdd 0 vbp vbn vdd 0 pbuf_ref
Xbias vdd 0 vbp vbn tail vbp_casc vbn_casc vbp_load vdd 0 pbuf_bias

* the pair's place on the tail line
Vtail tail 0 0.6

* stage 2 on a supply of its own, whose current is M7's
Vdd_stage2 vdd_stage2 0 {vdd}
Xstage2 out1 out vbp_load vdd_stage2 0 0 pbuf_stage2
Vgate out1 0 dc 0.9 ac 0
Vout out 0 dc 1.9 ac 0

.control
set num_threads=1

* out1 where M6 takes exactly M7's current
dc Vgate 0.3 1.8 1m
meas dc v1 when i(vout)=0
set v1_level = $&v1
alter Vgate dc = $v1_level
op
let i7 = -i(vdd_stage2)
let vdd_now = v(vdd)
set vdd_level = $&vdd_now
echo result v1 $v1_level
echo result i7 $&i7

* out's headroom to vss and to vdd, from a sweep of out at that out1: the levels where the
* stage's output conductance has risen to ten times its value at 1.9 V, so that its gain is a
* tenth. At typ these lie within 6 mV of M6's and M7's own Vdsat.
dc Vout 0 $vdd_level 2m
let g_out = deriv(i(vout))
meas dc g_mid find g_out at=1.9
let g_rise = g_out / g_mid
meas dc out_low when g_rise=10 fall=last
meas dc out_high when g_rise=10 rise=1
let vsat6 = out_low
let vsat7 = $vdd_level - out_high
echo result vsat6 $&vsat6
echo result vsat7 $&vsat7

* gm6, then out's admittance at 1 kHz and at 100 MHz, where M7's gate line has let go
alter Vgate ac = 1
ac lin 1 1k 1k
let gm6 = -real(i(vout))
echo result gm6 $&gm6
alter Vgate ac = 0
alter Vout ac = 1
ac lin 1 1k 1k
let g2 = -real(i(vout))
let c2_low = -imag(i(vout)) / (2 * pi * frequency)
echo result g2 $&g2
echo result c2_low $&c2_low
ac lin 1 100meg 100meg
let g2_high = -real(i(vout))
let c2_high = -imag(i(vout)) / (2 * pi * frequency)
echo result g2_high $&g2_high
echo result c2_high $&c2_high
.endc

.end
