* pbuf loop gain of the follower against load, by series voltage injection between out and inn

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

  * Every plot is destroyed before each ac, so a failed ac leaves no table rather than the
  * last load's loop gain.
  foreach load 1 2 5 10 20 30 50
    destroy all
    alter Cload = {$load}p
    ac dec 40 1m 1G
    let loop_gain = -v(out) / v(inn)
    wrdata loop_{$level}_{$load}p.dat loop_gain
  end
end
.endc

.end
