* pbuf model fit: stage 1 alone with M6 on out1, out1 held at the level that stage 2 needs

Vdd vdd 0 {vdd}
Vsrc src 0 dc 1.9 ac 0
Rsrc src inp 1k
Cpin inp 0 2p
Vinn inn 0 dc 1.9 ac 0
Xcore inp inn tail drain_p drain_n mirror_in out1 vbn_casc 0 pbuf_core
Xfold vdd drain_p drain_n mirror_in out1 vbp vbp_casc 0 pbuf_fold
Xref vdd 0 vbp vbn vdd 0 pbuf_ref
Xbias vdd 0 vbp vbn tail vbp_casc vbn_casc vbp_load vdd 0 pbuf_bias
Xstage2 out1 out vbp_load vdd 0 0 pbuf_stage2
Vout out 0 1.9
Vgate out1 0 dc {v1} ac 0

.control
set num_threads=1

op
let i_out1 = i(vgate)
let itail = @n.xbias.xmt.nsg13_hv_nmos[ids]
let idd = -i(vdd)
let v_drain_p = v(drain_p)
echo result i_out1 $&i_out1
echo result itail $&itail
echo result idd $&idd
echo result v_drain_p $&v_drain_p

* transconductance at 1 kHz and at 10 MHz, where the folding nodes and the mirror lag
alter Vsrc ac = 1
ac lin 1 1k 1k
let gm1 = -real(i(vgate) / v(inp))
echo result gm1 $&gm1
ac lin 1 10meg 10meg
let gm1_high_re = -real(i(vgate) / v(inp))
let gm1_high_im = -imag(i(vgate) / v(inp))
echo result gm1_high_re $&gm1_high_re
echo result gm1_high_im $&gm1_high_im

* out1's own admittance, then inn's
alter Vsrc ac = 0
alter Vgate ac = 1
ac lin 1 1k 1k
let g1 = -real(i(vgate))
echo result g1 $&g1
ac lin 1 1meg 1meg
let c1 = -imag(i(vgate)) / (2 * pi * frequency)
echo result c1 $&c1
alter Vgate ac = 0
alter Vinn ac = 1
ac lin 1 1meg 1meg
let cin = -imag(i(vinn)) / (2 * pi * frequency)
echo result cin $&cin
.endc

.end
