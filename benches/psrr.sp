* pbuf supply rejection of the follower at 1.9 V

.include cells/pbuf.spice

Vdd vdd 0 dc {vdd} ac 1
Vsrc src 0 1.9
Rsrc src in 1k
Cpin in 0 2p
Xdut in out vdd 0 vdd pbuf
Cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op_1.9.dat v(in) v(out)
ac dec 10 1m 100meg
wrdata psrr.dat v(out)
.endc

.end
