* pbuf_comp: Miller capacitor and nulling resistor

.subckt pbuf_comp out1 out vss run

* Miller switch, open while powered down so that out does not see Cc through an off out1
XMD_cc out1 run cc_top vss sg13_hv_nmos w=10u l=0.45u ng=2

* 10 pF puts the unity-gain frequency near 12 MHz with gm1 of 0.8 mS
XCc cc_top comp_mid cap_cmim w=81.6u l=81.6u

* 240 squares, about 1.63 kohm or 2.8/gm6. The zero at gm6/(Cc (Rz gm6 - 1)) sits near
* 15 MHz at typ, where it takes back the phase that the pair's gate on inn costs at out,
* and Rz gm6 stays above 2 at slow and cold with bcs passives.
XRz comp_mid out vss rsil w=0.5u l=120u b=0

.ends pbuf_comp
