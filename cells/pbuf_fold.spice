* pbuf_fold: folding sources and PMOS cascodes

.subckt pbuf_fold vdd drain_p drain_n mirror_in out1 vbp vbp_casc

* folding sources, four units a side
* 64u/2.5u: ten reference units, 100 uA, 1.3 times the tail current
* at 0.5 V of overdrive, 160 um2, so gm/gm1 is 0.46
XMF1a drain_p vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF1b drain_p vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF1c drain_p vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF1d drain_p vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF2a drain_n vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF2b drain_n vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF2c drain_n vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF2d drain_n vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2

* cascodes
* 60u/1u at 61 uA keeps Vdsat near 0.22 V and the folding nodes fast
XMP1a out1 vbp_casc drain_p vdd sg13_hv_pmos w=30u l=1u ng=4
XMP1b out1 vbp_casc drain_p vdd sg13_hv_pmos w=30u l=1u ng=4
XMP2a mirror_in vbp_casc drain_n vdd sg13_hv_pmos w=30u l=1u ng=4
XMP2b mirror_in vbp_casc drain_n vdd sg13_hv_pmos w=30u l=1u ng=4

.ends pbuf_fold
