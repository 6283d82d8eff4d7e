* pbuf: unity-gain buffer, out tied to inn

.include pbuf_amp.spice

.subckt pbuf in out vdd vss
Xamp in out out vdd vss pbuf_amp
.ends pbuf
