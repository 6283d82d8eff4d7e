* pbuf model fit: pbuf_trim alone at full magnitude, its outputs held at the folding nodes' level

Vdd vdd 0 {vdd}
Xref vdd 0 vbp vbn vdd 0 pbuf_ref

* The DAC runs from a supply source of its own, so its current is read in one run and not
* as the small difference of two supply currents taken with and without it.
Vdac vdd_dac 0 {vdd}
Xtrim vdd_dac 0 vbp vbn drain_p drain_n vdd vdd vdd vdd vdd vdd trim6 pbuf_trim
Vdrain_p drain_p 0 {v_drain}
Vdrain_n drain_n 0 {v_drain}

* sign pin, low first
Etrim6 trim6 0 vdd 0 0

.control
set num_threads=1

* every unit into drain_n
op
let i_n_low = i(vdrain_n)
let i_p_low = i(vdrain_p)
let idd_low = -i(vdac)
echo result i_n_low $&i_n_low
echo result i_p_low $&i_p_low
echo result idd_low $&idd_low

* every unit into drain_p
alter Etrim6 gain = 1
op
let i_n_high = i(vdrain_n)
let i_p_high = i(vdrain_p)
let idd_high = -i(vdac)
echo result i_n_high $&i_n_high
echo result i_p_high $&i_p_high
echo result idd_high $&idd_high
.endc

.end
