* pbuf_trimmed: the trimmed buffer, out tied to inn

.include pbuf_amp_trimmed.spice

.subckt pbuf_trimmed in out vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 trim6
Xamp in out out vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 trim6 pbuf_amp_trimmed
.ends pbuf_trimmed
