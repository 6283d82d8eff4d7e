* pbuf model fit: pbuf_comp alone at the buffer's DC levels

Xcomp out1 out 0 vdd pbuf_comp
Vdd vdd 0 {vdd}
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
