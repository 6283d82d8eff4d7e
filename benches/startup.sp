* pbuf start-up: 10 us supply ramp, then settling and power

.include cells/pbuf.spice

Vdd vdd 0 pwl(0 0 10u {vdd})
Vsrc src 0 1.9
Rsrc src in 1k
Cpin in 0 2p
Xdut in out vdd 0 vdd pbuf
Cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vdd) v(in) v(out) @n.xdut.xamp.xref.xms1.nsg13_hv_nmos[ids]
tran 5n 30u 0 20n
wrdata startup.dat i(Vdd) v(in) v(out) @n.xdut.xamp.xref.xms1.nsg13_hv_nmos[ids]
.endc

.end
