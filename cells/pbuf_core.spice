* pbuf_core: input pair and cascode mirror, drawn as one common-centroid core

.subckt pbuf_core inp inn tail drain_p drain_n mirror_in out1 vbn_casc vss

* input pair, four units a side
* 320u/1.5u a side holds 40 uA near weak inversion (gm/Id about 20) with 480 um2 for offset
XM1a drain_p inp tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM1b drain_p inp tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM1c drain_p inp tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM1d drain_p inp tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM2a drain_n inn tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM2b drain_n inn tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM2c drain_n inn tail vss sg13_hv_nmos w=80u l=1.5u ng=8
XM2d drain_n inn tail vss sg13_hv_nmos w=80u l=1.5u ng=8

* mirror bottoms, four units a side
* 38u/5.3u runs 65 uA at about 0.4 V of overdrive, 200 um2, so gm/gm1 stays near 0.4
XMB1a mirror_bottom_in mirror_in vss vss sg13_hv_nmos w=9.5u l=5.3u ng=1
XMB1b mirror_bottom_in mirror_in vss vss sg13_hv_nmos w=9.5u l=5.3u ng=1
XMB1c mirror_bottom_in mirror_in vss vss sg13_hv_nmos w=9.5u l=5.3u ng=1
XMB1d mirror_bottom_in mirror_in vss vss sg13_hv_nmos w=9.5u l=5.3u ng=1
XMB2a mirror_bottom_out mirror_in vss vss sg13_hv_nmos w=9.5u l=5.3u ng=1
XMB2b mirror_bottom_out mirror_in vss vss sg13_hv_nmos w=9.5u l=5.3u ng=1
XMB2c mirror_bottom_out mirror_in vss vss sg13_hv_nmos w=9.5u l=5.3u ng=1
XMB2d mirror_bottom_out mirror_in vss vss sg13_hv_nmos w=9.5u l=5.3u ng=1

* mirror cascodes
* 28u/1u keeps the overdrive near 0.2 V, so out1 can swing low
XMC1a mirror_in vbn_casc mirror_bottom_in vss sg13_hv_nmos w=20u l=1u ng=2
XMC1b mirror_in vbn_casc mirror_bottom_in vss sg13_hv_nmos w=20u l=1u ng=2
XMC2a out1 vbn_casc mirror_bottom_out vss sg13_hv_nmos w=20u l=1u ng=2
XMC2b out1 vbn_casc mirror_bottom_out vss sg13_hv_nmos w=20u l=1u ng=2

* dummies at the row ends
XD1 vss vss vss vss sg13_hv_nmos w=80u l=1.5u ng=8
XD2 vss vss vss vss sg13_hv_nmos w=80u l=1.5u ng=8
XD3 vss vss vss vss sg13_hv_nmos w=9.5u l=5.3u ng=1
XD4 vss vss vss vss sg13_hv_nmos w=9.5u l=5.3u ng=1

.ends pbuf_core
