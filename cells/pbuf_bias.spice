* pbuf_bias: tail sink, cascode bias stacks and the load gate line

.subckt pbuf_bias vdd vss vbp vbn tail vbp_casc vbn_casc vbp_load run run_n

* tail sink, 32 units: eight times the reference at 0.14 V of Vdsat
XMT tail vbn vss vss sg13_hv_nmos w=320u l=2u ng=32

* vbn_casc stack, which puts the mirror bottoms' drains about 0.15 V above their Vdsat at typ
* one PMOS reference unit feeds it 10 uA
* The top device is wide enough to sit near weak inversion like the cascodes, so its Vgs
* follows theirs over temperature. The narrow bottom device in triode sets the mirror
* bottoms' drain voltage, which then lands mid-window from slow to fast.
XMBN_src vbn_casc vbp vdd vdd sg13_hv_pmos w=10.5u l=4.4u ng=1
XMBN_top vbn_casc vbn_casc casc_mid vss sg13_hv_nmos w=8u l=3u ng=1
XMBN_bot casc_mid vbn_casc vss vss sg13_hv_nmos w=1.4u l=3u ng=1

* vbp_casc stack, 2.2 V below vdd, so each folding source keeps 0.55 V above Vdsat
* two 20u/2u diodes of 0.9 and 1.3 V (the lower one has body effect)
* over a sink of four reference units
XMBP_top vbp_casc_mid vbp_casc_mid vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XMBP_bot vbp_casc vbp_casc vbp_casc_mid vdd sg13_hv_pmos w=20u l=2u ng=2
XMBP_sink vbp_casc vbn vss vss sg13_hv_nmos w=40u l=2u ng=4

* load gate diode, a 25th of M7, over a sink of four reference units
XML_diode vbp_load vbp_load vdd vdd sg13_hv_pmos w=10u l=1u ng=1
XML_sink vbp_load vbn vss vss sg13_hv_nmos w=40u l=2u ng=4

* power-down: every gate line to the rail that turns its devices off
XMD_vbn_casc vbn_casc run_n vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMD_vbp_casc vbp_casc run vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMD_vbp_load vbp_load run vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1

.ends pbuf_bias
