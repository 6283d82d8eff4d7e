* pbuf_comp: Miller capacitor and nulling resistor

.subckt pbuf_comp out1 out vss

* 10 pF puts the unity-gain frequency near 12 MHz with gm1 of 0.8 mS
XCc out1 comp_mid cap_cmim w=81.6u l=81.6u

* 160 squares, about 1.1 kohm or 2/gm6, so the zero stays in the left half-plane
* at slow and cold with bcs passives
XRz comp_mid out vss rsil w=0.5u l=80u b=0

.ends pbuf_comp
