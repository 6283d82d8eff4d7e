* pbuf_comp: Miller capacitor and nulling resistor

.subckt pbuf_comp out1 out vss

* 10 pF puts gm1/(2 pi Cc) near 13 MHz
XCc out1 comp_mid cap_cmim w=81.6u l=81.6u

* about 2/gm6, so the zero stays in the left half-plane at slow and cold with bcs passives
XRz comp_mid out vss rsil w=0.5u l=80u b=0

.ends pbuf_comp
