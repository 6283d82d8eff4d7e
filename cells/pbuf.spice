* pbuf: unity-gain buffer, out tied to inn

.include pbuf_amp.spice

.subckt pbuf in out vdd vss en
Xamp in out out vdd vss en pbuf_amp
.ends pbuf
