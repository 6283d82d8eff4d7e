* pbuf start-up device: MS1's residual current once the reference runs, at the follower's
* operating point. It reads a device of pbuf_ref, so it runs with --schematic.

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
let ms1 = @n.xdut.xamp.xref.xms1.nsg13_hv_nmos[ids]
wrdata startup_device.dat ms1
.endc

.end
