* pbuf offset of the follower over the whole input swing, nominal devices

.include cells/pbuf.spice

Vdd vdd 0 {vdd}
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
let supply = v(vdd)
set top = $&supply
dc Vsrc 0 $top 2m
wrdata range.dat v(in) v(out)
.endc

.end
