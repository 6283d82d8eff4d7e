* pbuf_fold: folding sources and PMOS cascodes

.subckt pbuf_fold vdd drain_p drain_n mirror_in out1 vbp vbp_casc

* folding sources, four units a side
* 60u/2.5u carries 105 uA at about 0.6 V of overdrive, 150 um2, so gm/gm1 stays near 0.4
XMF1a drain_p vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF1b drain_p vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF1c drain_p vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF1d drain_p vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF2a drain_n vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF2b drain_n vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF2c drain_n vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2
XMF2d drain_n vbp vdd vdd sg13_hv_pmos w=16u l=2.5u ng=2

* cascodes
* 60u/1u at 65 uA keeps the overdrive near 0.3 V and the folding nodes fast
XMP1a out1 vbp_casc drain_p vdd sg13_hv_pmos w=30u l=1u ng=4
XMP1b out1 vbp_casc drain_p vdd sg13_hv_pmos w=30u l=1u ng=4
XMP2a mirror_in vbp_casc drain_n vdd sg13_hv_pmos w=30u l=1u ng=4
XMP2b mirror_in vbp_casc drain_n vdd sg13_hv_pmos w=30u l=1u ng=4

.ends pbuf_fold
