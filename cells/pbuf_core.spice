* pbuf_core: input pair and cascode mirror, the common-centroid core

.subckt pbuf_core inp inn tail drain_p drain_n mirror_in out1 vbn_casc vss

* input pair, four units a side
* 320u/1.5u a side: 480 um2 for offset, and 39 uA at gm/Id near 20 gives gm1 of 0.8 mS
XM1a drain_p inp tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM1b drain_p inp tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM1c drain_p inp tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM1d drain_p inp tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM2a drain_n inn tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM2b drain_n inn tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM2c drain_n inn tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM2d drain_n inn tail vss sg13_hv_nmos w=80u l=1.5u ng=8

* mirror bottoms, four units a side
* 64u/3.5u: Vdsat near 0.27 V, low enough that the mirror and its cascode fit
* below out1 at fast, and a short gate keeps the doublet on mirror_in above 20 MHz
XMB1a mirror_bottom_in mirror_in vss vss sg13_hv_nmos w=16u l=3.5u ng=1
XMB1b mirror_bottom_in mirror_in vss vss sg13_hv_nmos w=16u l=3.5u ng=1
XMB1c mirror_bottom_in mirror_in vss vss sg13_hv_nmos w=16u l=3.5u ng=1
XMB1d mirror_bottom_in mirror_in vss vss sg13_hv_nmos w=16u l=3.5u ng=1
XMB2a mirror_bottom_out mirror_in vss vss sg13_hv_nmos w=16u l=3.5u ng=1
XMB2b mirror_bottom_out mirror_in vss vss sg13_hv_nmos w=16u l=3.5u ng=1
XMB2c mirror_bottom_out mirror_in vss vss sg13_hv_nmos w=16u l=3.5u ng=1
XMB2d mirror_bottom_out mirror_in vss vss sg13_hv_nmos w=16u l=3.5u ng=1

* mirror cascodes
* 80u/1u keeps Vdsat near 0.16 V, so out1 has room below M6's gate voltage
XMC1a mirror_in vbn_casc mirror_bottom_in vss sg13_hv_nmos w=40u l=1u ng=4
XMC1b mirror_in vbn_casc mirror_bottom_in vss sg13_hv_nmos w=40u l=1u ng=4
XMC2a out1 vbn_casc mirror_bottom_out vss sg13_hv_nmos w=40u l=1u ng=4
XMC2b out1 vbn_casc mirror_bottom_out vss sg13_hv_nmos w=40u l=1u ng=4

* dummies at the row ends
* The pair's dummies keep its finger with two fingers each.
XD1 vss vss vss vss sg13_hv_nmos w=20u l=1.5u ng=2
XD2 vss vss vss vss sg13_hv_nmos w=20u l=1.5u ng=2
XD3 vss vss vss vss sg13_hv_nmos w=20u l=1.5u ng=2
XD4 vss vss vss vss sg13_hv_nmos w=20u l=1.5u ng=2
XD5 vss vss vss vss sg13_hv_nmos w=16u l=3.5u ng=1
XD6 vss vss vss vss sg13_hv_nmos w=16u l=3.5u ng=1
XD7 vss vss vss vss sg13_hv_nmos w=16u l=3.5u ng=1
XD8 vss vss vss vss sg13_hv_nmos w=16u l=3.5u ng=1
XD9 vss vss vss vss sg13_hv_nmos w=40u l=1u ng=4
XD10 vss vss vss vss sg13_hv_nmos w=40u l=1u ng=4

.ends pbuf_core
