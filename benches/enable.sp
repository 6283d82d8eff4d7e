* pbuf enable: en raised once the supply has settled, then toggled while in ramps slowly

.include cells/pbuf.spice

Vdd vdd 0 pwl(0 0 10u {vdd})
Vsrc src 0 pwl(0 1.4 40u 1.4 130u 2.4)
Rsrc src in 1k
Cpin in 0 2p
Xdut in out vdd 0 en pbuf
Cload out 0 5p

* en rises at 20 us, then is low from 40 to 43, 70 to 73 and 100 to 103 us, each edge 20 ns
* (also in post.tcl)
Ven en 0 pwl(0 0 20u 0 20.02u {vdd}
+ 40u {vdd} 40.02u 0 43u 0 43.02u {vdd}
+ 70u {vdd} 70.02u 0 73u 0 73.02u {vdd}
+ 100u {vdd} 100.02u 0 103u 0 103.02u {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vdd) v(in) v(out)
tran 5n 130u 0 20n
wrdata enable.dat i(Vdd) v(in) v(out)
.endc

.end
