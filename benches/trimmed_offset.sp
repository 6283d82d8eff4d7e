* pbuf_trimmed, code zero: offset of the follower at three input levels

.include cells/pbuf_trimmed.spice

Vdd vdd 0 {vdd}
Vsrc src 0 1.9
Rsrc src in 1k
Cpin in 0 2p
Xdut in out vdd 0 vdd 0 0 0 0 0 0 0 pbuf_trimmed
Cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 1.4 1.9 2.4
  alter Vsrc dc = $level
  op
  wrdata op_{$level}.dat v(in) v(out)
end
.endc

.end
