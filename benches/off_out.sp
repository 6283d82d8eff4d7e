* pbuf powered down: current into out and capacitance at out, with out held at 1.4 and 2.4 V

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
Xdut in out vdd 0 0 pbuf
Vout out 0 dc 1.4 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 1.4 2.4
  alter Vout dc = $level
  op
  wrdata leak_{$level}.dat i(Vout)
  ac dec 1 1meg 1meg
  wrdata cap_{$level}.dat i(Vout)
end
.endc

.end
