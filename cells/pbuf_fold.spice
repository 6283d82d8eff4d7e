* pbuf_fold: folding sources and PMOS cascodes

.subckt pbuf_fold vdd drain_p drain_n mirror_in out1 vbp vbp_casc vss

* vss ties only the substrate ring around the n-well. No device connects to it.

* folding sources, four units a side
* 112u/4.4u a side, 493 um2: three times the first cut's area at its W/L, so gm stays
* (gm/gm1 near 0.46) and the sources' flicker and offset at the input fall by 1.75.
* 10.67 reference units (10.5u/4.4u in pbuf_ref) give 100 uA, 1.3 times the tail.
* The folding nodes gain junction and gate-drain charge from these and the larger pair,
* so the first stage's lumped lag falls from 54 to 39 MHz at typ.
XMF1a drain_p vbp vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2
XMF1b drain_p vbp vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2
XMF1c drain_p vbp vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2
XMF1d drain_p vbp vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2
XMF2a drain_n vbp vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2
XMF2b drain_n vbp vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2
XMF2c drain_n vbp vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2
XMF2d drain_n vbp vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2

* cascodes
* 60u/1u at 61 uA keeps Vdsat near 0.22 V and the folding nodes fast
XMP1a out1 vbp_casc drain_p vdd sg13_hv_pmos w=30u l=1u ng=4
XMP1b out1 vbp_casc drain_p vdd sg13_hv_pmos w=30u l=1u ng=4
XMP2a mirror_in vbp_casc drain_n vdd sg13_hv_pmos w=30u l=1u ng=4
XMP2b mirror_in vbp_casc drain_n vdd sg13_hv_pmos w=30u l=1u ng=4

* dummies at the row ends, tied to vdd
XD1 vdd vdd vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2
XD2 vdd vdd vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2
XD3 vdd vdd vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2
XD4 vdd vdd vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2
XD5 vdd vdd vdd vdd sg13_hv_pmos w=30u l=1u ng=4
XD6 vdd vdd vdd vdd sg13_hv_pmos w=30u l=1u ng=4

.ends pbuf_fold
