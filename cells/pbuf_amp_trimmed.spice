* pbuf_amp_trimmed: pbuf_amp's seven blocks with the offset-trim DAC on the folding nodes

.subckt pbuf_amp_trimmed inp inn out vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 trim6

Xcore inp inn_gate tail drain_p drain_n mirror_in out1 vbn_casc vss pbuf_core
Xfold vdd drain_p drain_n mirror_in out1 vbp vbp_casc vss pbuf_fold
Xstage2 out1 out vbp_load vdd vss run_n pbuf_stage2
Xcomp out1 out vdd vss vbp_load run_n pbuf_comp
Xref vdd vss vbp vbn run run_n pbuf_ref
Xbias vdd vss vbp vbn tail vbp_casc vbn_casc vbp_load run run_n pbuf_bias
Xctl vdd vss en run run_n inn inn_gate pbuf_ctl
Xtrim vdd vss vbp vbn drain_p drain_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 pbuf_trim

* wire loads as in pbuf_amp
XCw_out1 out1 vss cparasitic c=30f
XCw_out out vss cparasitic c=50f
XCw_drain_p drain_p vss cparasitic c=20f
XCw_drain_n drain_n vss cparasitic c=20f
XCw_mirror_in mirror_in vss cparasitic c=20f
XCw_tail tail vss cparasitic c=20f
XCw_vbp vbp vss cparasitic c=40f
XCw_vbn vbn vss cparasitic c=40f
XCw_vbp_casc vbp_casc vss cparasitic c=30f
XCw_vbn_casc vbn_casc vss cparasitic c=30f
XCw_vbp_load vbp_load vss cparasitic c=30f

* and the DAC's own routes, which the two folding nodes share alike
XCw_trim_p drain_p vss cparasitic c=15f
XCw_trim_n drain_n vss cparasitic c=15f
XCw_trim_vbp vbp vss cparasitic c=20f
XCw_trim_vbn vbn vss cparasitic c=20f

.ends pbuf_amp_trimmed
