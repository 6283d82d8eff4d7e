* pbuf_stage2: common-source output stage

.subckt pbuf_stage2 out1 out vbp_load vdd vss

* 100u/1u at 250 uA gives gm6 near 1.8 mS
XM6 out out1 vss vss sg13_hv_nmos w=60u l=1u ng=6

* 25 copies of the load diode in pbuf_bias, 0.3 V of overdrive
XM7 out vbp_load vdd vdd sg13_hv_pmos w=250u l=1u ng=25

.ends pbuf_stage2
