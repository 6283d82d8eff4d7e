* pbuf recovery after an empty 2 pF capacitor is switched onto out

.include cells/pbuf.spice

Vdd vdd 0 {vdd}
Vsrc src 0 1.9
Rsrc src in 1k
Cpin in 0 2p
Xdut in out vdd 0 vdd pbuf
Cload out 0 5p

* converter's capacitor array
Carray array 0 2p

* Both switches are transmission gates of under 300 ohm from 0 to 3.3 V at typ, so the array
* charges with a time constant near 0.5 ns and the buffer, not the switch, sets the recovery.
XNreset array reset_n 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
XPreset array reset_p 0 vdd sg13_hv_pmos w=30u l=0.4u ng=2
XNconnect out connect_n array 0 sg13_hv_nmos w=10u l=0.45u ng=2
XPconnect out connect_p array vdd sg13_hv_pmos w=30u l=0.4u ng=2

* reset opens at 0.3 us and connect closes at 0.5 us, the connect also in post.tcl
Vreset_n reset_n 0 pwl(0 {vdd} 0.3u {vdd} 0.303u 0)
Vreset_p reset_p 0 pwl(0 0 0.3u 0 0.303u {vdd})
Vconnect_n connect_n 0 pwl(0 0 0.5u 0 0.503u {vdd})
Vconnect_p connect_p 0 pwl(0 {vdd} 0.5u {vdd} 0.503u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out)

* post.tcl wants out settled over the last fifth of the run, and the slow corner takes longest
foreach level 1.4 1.9 2.4
  alter Vsrc dc = $level
  tran 1n 5u 0 1n
  wrdata kick_{$level}.dat v(in) v(out)
end
.endc

.end
