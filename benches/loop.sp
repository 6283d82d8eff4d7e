* pbuf loop gain by series voltage injection between out and inn

* the cells, for the block configurations, each of which supplies only its own block
.include cells/pbuf_core.spice
.include cells/pbuf_fold.spice
.include cells/pbuf_stage2.spice
.include cells/pbuf_comp.spice
.include cells/pbuf_ref.spice
.include cells/pbuf_bias.spice
.include cells/pbuf_ctl.spice
.include cells/pbuf_pin.spice
.include cells/pbuf_amp.spice

Vdd vdd 0 {vdd}
Vsrc src 0 1.9
Rsrc src in 1k
Cpin in 0 2p

* -v(out)/v(inn) is the loop gain only while inn's impedance is far above out's. The pair's
* gate behind the inn switch (about 2.3 pF) loads out near the crossing, so this reads the
* phase margin several degrees high.
Xdut in inn out vdd 0 vdd pbuf_amp
Vinj inn out dc 0 ac 1
Cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 1.4 1.9 2.4
  alter Vsrc dc = $level
  op
  wrdata op_{$level}.dat v(in) v(out)
  ac dec 40 1m 1G
  let loop_gain = -v(out) / v(inn)
  wrdata loop_{$level}.dat loop_gain
end
.endc

.end
