* pbuf model fit: stage 1 driven at inn through the inn switch, out1 held where stage 2 needs it

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}

* inp sits behind the benches' own source, as in the loop bench
Vsrc src 0 dc 1.9 ac 0
Rsrc src inp 1k
Cpin inp 0 2p
Vinn inn 0 dc 1.9 ac 0
Xctl vdd 0 en run run_n inn inn_gate pbuf_ctl

* 0 V sources split out1 and mirror_in between the blocks, so each path's current is read
Xcore inp inn_gate tail drain_p drain_n mirror_in out1_core vbn_casc 0 pbuf_core
Xfold vdd drain_p drain_n mirror_fold out1_fold vbp vbp_casc 0 pbuf_fold
Vmirror_in mirror_fold mirror_in 0
Vdirect out1_fold out1 0
Vmirror out1 out1_core 0
Xref vdd 0 vbp vbn vdd 0 pbuf_ref
Xbias vdd 0 vbp vbn tail_bias vbp_casc vbn_casc vbp_load vdd 0 pbuf_bias
Vtail tail tail_bias 0
Xstage2 out1 out vbp_load vdd 0 0 pbuf_stage2
Vout out 0 1.9
Vgate out1 0 dc {v1} ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let i_out1 = i(vgate)
let itail = i(vtail)
let idd = -i(vdd)
let v_drain_p = v(drain_p)
echo result i_out1 $&i_out1
echo result itail $&itail
echo result idd $&idd
echo result v_drain_p $&v_drain_p

* inn driven: at 1 kHz, at 1 MHz for inn's own capacitance, then the tones from 1 to 25 MHz
alter Vinn ac = 1
ac lin 1 1k 1k
wrdata inn_low.dat v(inn_gate) v(tail) v(inp) i(vdirect) i(vmirror) i(vmirror_in) i(vgate) i(vinn)
ac lin 1 1meg 1meg
wrdata inn_port.dat v(inn_gate) i(vinn)
ac dec 10 1meg 30meg
wrdata inn_tones.dat v(inn_gate) v(tail) v(inp) i(vdirect) i(vmirror) i(vmirror_in) i(vgate) i(vinn)

* out1's own admittance
alter Vinn ac = 0
alter Vgate ac = 1
ac lin 1 1k 1k
let g1 = -real(i(vgate))
echo result g1 $&g1
ac lin 1 1meg 1meg
let c1 = -imag(i(vgate)) / (2 * pi * frequency)
echo result c1 $&c1
.endc

.end
