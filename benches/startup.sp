* pbuf start-up: 10 us supply ramp, then settling and power

* the cells, for the block configurations, each of which supplies only its own block
.include cells/pbuf_core.spice
.include cells/pbuf_fold.spice
.include cells/pbuf_stage2.spice
.include cells/pbuf_comp.spice
.include cells/pbuf_ref.spice
.include cells/pbuf_bias.spice
.include cells/pbuf_ctl.spice
.include cells/pbuf_pin.spice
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
save i(Vdd) v(in) v(out)
tran 5n 30u 0 20n
wrdata startup.dat i(Vdd) v(in) v(out)
.endc

.end
