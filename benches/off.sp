* pbuf powered down: supply current once en has fallen, at inputs of 1.4, 1.9 and 2.4 V

.include cells/pbuf.spice

Vdd vdd 0 {vdd}
Vsrc src 0 1.9
Rsrc src in 1k
Cpin in 0 2p
Xdut in out vdd 0 en pbuf
Cload out 0 5p

* en falls at 1 us with a 20 ns edge, and post.tcl averages the run's last 10 us
Ven en 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vdd) v(in) v(out)
foreach level 1.4 1.9 2.4
  alter Vsrc dc = $level
  tran 10n 40u 0 100n
  wrdata off_{$level}.dat i(Vdd) v(in) v(out)
end
.endc

.end
