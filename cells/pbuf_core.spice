* pbuf_core: input pair and cascode mirror, the common-centroid core

.subckt pbuf_core inp inn tail drain_p drain_n mirror_in out1 vbn_casc vss

* input pair, four units a side
* 512u/2.4u a side, 1230 um2: 2.56 times the first pair's area at its W/L, so gm1 stays
* near 0.78 mS (39 uA at gm/Id near 20) while the pair's flicker and offset fall by 1.6.
* The gate on inn grows from 0.9 to 2.0 pF, which out drives, so the second pole
* gm6 / Cout falls from about 45 to 38 MHz and Rz in pbuf_comp was raised to match.
XM1a drain_p inp tail vss sg13_hv_nmos w=128u l=2.4u ng=8
XM1b drain_p inp tail vss sg13_hv_nmos w=128u l=2.4u ng=8
XM1c drain_p inp tail vss sg13_hv_nmos w=128u l=2.4u ng=8
XM1d drain_p inp tail vss sg13_hv_nmos w=128u l=2.4u ng=8
XM2a drain_n inn tail vss sg13_hv_nmos w=128u l=2.4u ng=8
XM2b drain_n inn tail vss sg13_hv_nmos w=128u l=2.4u ng=8
XM2c drain_n inn tail vss sg13_hv_nmos w=128u l=2.4u ng=8
XM2d drain_n inn tail vss sg13_hv_nmos w=128u l=2.4u ng=8

* mirror bottoms, four units a side
* 48u/4.65u a side, the first cut's gate area (224 um2) at half its W/L. The gate on
* mirror_in and so the doublet's capacitance stay, while gm falls and the mirror's noise
* at the input drops from 12.2 to 10.0 nV/rtHz at typ. Vdsat rises, so the vbn_casc
* stack in pbuf_bias lifts the bottoms' drains to keep 100 mV at every corner.
XMB1a mirror_bottom_in mirror_in vss vss sg13_hv_nmos w=12u l=4.65u ng=1
XMB1b mirror_bottom_in mirror_in vss vss sg13_hv_nmos w=12u l=4.65u ng=1
XMB1c mirror_bottom_in mirror_in vss vss sg13_hv_nmos w=12u l=4.65u ng=1
XMB1d mirror_bottom_in mirror_in vss vss sg13_hv_nmos w=12u l=4.65u ng=1
XMB2a mirror_bottom_out mirror_in vss vss sg13_hv_nmos w=12u l=4.65u ng=1
XMB2b mirror_bottom_out mirror_in vss vss sg13_hv_nmos w=12u l=4.65u ng=1
XMB2c mirror_bottom_out mirror_in vss vss sg13_hv_nmos w=12u l=4.65u ng=1
XMB2d mirror_bottom_out mirror_in vss vss sg13_hv_nmos w=12u l=4.65u ng=1

* mirror cascodes
* 80u/1u keeps Vdsat near 0.16 V, so out1 has room below M6's gate voltage
XMC1a mirror_in vbn_casc mirror_bottom_in vss sg13_hv_nmos w=40u l=1u ng=4
XMC1b mirror_in vbn_casc mirror_bottom_in vss sg13_hv_nmos w=40u l=1u ng=4
XMC2a out1 vbn_casc mirror_bottom_out vss sg13_hv_nmos w=40u l=1u ng=4
XMC2b out1 vbn_casc mirror_bottom_out vss sg13_hv_nmos w=40u l=1u ng=4

* dummies at the row ends
* The pair's dummies keep its finger with two fingers each.
XD1 vss vss vss vss sg13_hv_nmos w=32u l=2.4u ng=2
XD2 vss vss vss vss sg13_hv_nmos w=32u l=2.4u ng=2
XD3 vss vss vss vss sg13_hv_nmos w=32u l=2.4u ng=2
XD4 vss vss vss vss sg13_hv_nmos w=32u l=2.4u ng=2
XD5 vss vss vss vss sg13_hv_nmos w=12u l=4.65u ng=1
XD6 vss vss vss vss sg13_hv_nmos w=12u l=4.65u ng=1
XD7 vss vss vss vss sg13_hv_nmos w=12u l=4.65u ng=1
XD8 vss vss vss vss sg13_hv_nmos w=12u l=4.65u ng=1
XD9 vss vss vss vss sg13_hv_nmos w=40u l=1u ng=4
XD10 vss vss vss vss sg13_hv_nmos w=40u l=1u ng=4

.ends pbuf_core
