* pbuf input capacitance of the follower at 1.9 V, the pin capacitance left out

.include cells/pbuf.spice

Vdd vdd 0 {vdd}
Vsrc src 0 dc 1.9 ac 1
Rsrc src in 1k
Xdut in out vdd 0 vdd pbuf
Cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op_1.9.dat v(in) v(out)
ac dec 10 1k 10meg
let admittance = (v(src) - v(in)) / 1k / v(in)
wrdata cin.dat admittance
.endc

.end
