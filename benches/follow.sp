* pbuf settling after 1 V steps up and down

.include cells/pbuf.spice

Vdd vdd 0 {vdd}
* the edges at 0.2 and 1.7 us and the end at 3.2 us are also in post.tcl
Vsrc src 0 pwl(0 1.4 0.2u 1.4 0.22u 2.4 1.7u 2.4 1.72u 1.4 3.2u 1.4)
Rsrc src in 1k
Cpin in 0 2p
Xdut in out vdd 0 vdd pbuf
Cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out)
tran 1n 3.2u 0 2n
wrdata follow.dat v(in) v(out)
.endc

.end
