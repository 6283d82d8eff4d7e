* pbuf offset of the follower at three input levels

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
* one sweep over the levels, so that each one starts from the last one's solution instead of
* from zero, which needs gmin stepping
dc Vsrc 1.4 2.4 0.5
wrdata offset.dat v(in) v(out)
.endc

.end
