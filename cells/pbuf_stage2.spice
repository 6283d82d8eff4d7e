* pbuf_stage2: common-source output stage

.subckt pbuf_stage2 out1 out vbp_load vdd vss run_n

* 60u/1u: gm6 of 1.7 mS at 260 uA, with a gate voltage (out1, 0.9 V) well above the mirror's edge
XM6 out out1 vss vss sg13_hv_nmos w=60u l=1u ng=6

* 25 times the load diode in pbuf_bias, 0.22 V of overdrive, so it stays saturated with out at 2.4 V
XM7 out vbp_load vdd vdd sg13_hv_pmos w=250u l=1u ng=25

* power-down: M6 off, so with M7 off out floats
XMD_out1 out1 run_n vss vss sg13_hv_nmos w=1u l=0.5u ng=1

.ends pbuf_stage2
