* pbuf wake: en rises after the buffer has been powered down, at inputs of 1.4 and 2.4 V

.include cells/pbuf.spice

Vdd vdd 0 {vdd}
Vsrc src 0 1.4
Rsrc src in 1k
Cpin in 0 2p
Xdut in out vdd 0 en pbuf
Cload out 0 5p

* en rises at 2 us with a 20 ns edge (also in post.tcl)
Ven en 0 pwl(0 0 2u 0 2.02u {vdd})

* Out floats while en is low, and its level then depends on the corner's leakage, so we start
* it discharged, as a shared converter input may leave it, for the full step up to in.
.ic v(out)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vdd) v(in) v(out)
foreach level 1.4 2.4
  alter Vsrc dc = $level
  tran 5n 12u 0 20n
  wrdata wake_{$level}.dat i(Vdd) v(in) v(out)
end
.endc

.end
