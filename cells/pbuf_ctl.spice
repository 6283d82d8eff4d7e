* pbuf_ctl: the en buffer and the inn switch

.subckt pbuf_ctl vdd vss en run run_n inn inn_gate

* en buffer
Xen vdd vss en run run_n pbuf_pin

* inn switch
* The follower ties out to inn, so the pair's 2.2 pF gate would load out while powered down.
* The PMOS carries it near the top of the range at 3.0 V, where the NMOS is nearly off. The
* gate sees 280 ohm at most from 1.4 to 2.4 V (slow, 1.9 V), a pole above 250 MHz.
XMD_inn_n inn run inn_gate vss sg13_hv_nmos w=14u l=0.45u ng=2
XMD_inn_p inn run_n inn_gate vdd sg13_hv_pmos w=40u l=0.4u ng=4
* parks the pair's gate at vss while powered down, so it never floats behind the open switch
XMD_park inn_gate run_n vss vss sg13_hv_nmos w=1u l=0.5u ng=1

.ends pbuf_ctl
