* pbuf_amp_trimmed: pbuf_amp's seven blocks with the offset-trim DAC on the folding nodes
* No wire loads here, since the macro's flat extraction carries the routes between the blocks.

.subckt pbuf_amp_trimmed inp inn out vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 trim6

Xcore inp inn_gate tail drain_p drain_n mirror_in out1 vbn_casc vss pbuf_core
Xfold vdd drain_p drain_n mirror_in out1 vbp vbp_casc vss pbuf_fold
Xstage2 out1 out vbp_load vdd vss run_n pbuf_stage2
Xcomp out1 out vdd vss vbp_load run_n pbuf_comp
Xref vdd vss vbp vbn run run_n pbuf_ref
Xbias vdd vss vbp vbn tail vbp_casc vbn_casc vbp_load run run_n pbuf_bias
Xctl vdd vss en run run_n inn inn_gate pbuf_ctl
Xtrim vdd vss vbp vbn drain_p drain_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 pbuf_trim

.ends pbuf_amp_trimmed
