* pbuf loop gain of the follower over the input level, by series voltage injection between out and inn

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

* Direct Newton never converges on this circuit and costs a third of each operating point, so
* we go straight to gmin stepping. The solution is the same as the loop bench's.
option noopiter

* Levels from 0.1 V to vdd - 0.1 V in 100 mV steps, which keeps a corner near 20 s. The count
* is given rather than the step, since with a step compose drops the last level whenever the
* sum rounds past it.
let top = @vdd[dc] - 0.1
let count = floor((top - 0.1) / 0.1 + 0.5) + 1
compose sweep start=0.1 stop=$&top lin=$&count
set levels = ( $&sweep )

op
wrdata op_1.9.dat v(in) v(out)

* Each ac finds its own operating point. Every plot is destroyed first, so a level whose
* operating point fails leaves no table rather than the last level's loop gain.
foreach level $levels
  destroy all
  alter Vsrc dc = $level
  ac dec 40 1m 1G
  let loop_gain = -v(out) / v(inn)
  wrdata loop_{$level}.dat loop_gain
end

* the list of levels, written last so that it also marks a finished run
destroy all
setplot new
let level = const.sweep
wrdata levels.dat level
.endc

.end
