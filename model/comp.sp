* pbuf model fit: pbuf_comp alone at the buffer's DC levels

Vdd vdd 0 {vdd}
Xref vdd 0 vbp vbn vdd 0 pbuf_ref
Xbias vdd 0 vbp vbn tail vbp_casc vbn_casc vbp_load vdd 0 pbuf_bias
Vtail tail 0 0.6
Xcomp out1 out vdd 0 vbp_load 0 pbuf_comp
Vgate out1 0 dc {v1} ac 1
Vout out 0 dc 1.9

.control
set num_threads=1
ac lin 1 1meg 1meg
let z = -1 / i(vgate)
let rz = real(z)
let cc = -1 / (2 * pi * frequency * imag(z))
echo result rz $&rz
echo result cc $&cc
.endc

.end
