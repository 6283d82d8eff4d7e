* Stand-in for pbuf_trimmed in the trim search tests, not a circuit of the project: out copies
* in plus an offset that drifts with temperature, moved by the trim level times the step

.subckt pbuf_trimmed in out vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 trim6
Bout out vss v = v(in) + {offset} + {drift} * (temper - 27) + {step} * (1 - 2 * u(v(trim6) - v(vdd) / 2))
+ * (u(v(trim0) - v(vdd) / 2) + 2 * u(v(trim1) - v(vdd) / 2) + 4 * u(v(trim2) - v(vdd) / 2)
+ + 8 * u(v(trim3) - v(vdd) / 2) + 16 * u(v(trim4) - v(vdd) / 2) + 32 * u(v(trim5) - v(vdd) / 2))
.ends pbuf_trimmed
