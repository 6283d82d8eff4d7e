* pbuf_comp: Miller capacitor and nulling resistor

.subckt pbuf_comp out1 out vdd vss vbp_load run_n

* Miller switch, open while powered down so that out does not see Cc through an off out1 for
* small signals. cc_top then floats and leaks toward vss, and a later fall of out drives it
* below vss, where the switch conducts again.
* It is also part of Rz. Its gate sits one replica Vgs above a copy of M6's Vgs, so its
* overdrive follows M6's and its on-resistance follows 1/gm6 over process and temperature,
* where rsil alone drifts by 3100 ppm/K and its own corners.
XMD_cc out1 cc_gate cc_top vss sg13_hv_nmos w=20u l=1u ng=2

* gate bias: a 25th of M7's current through a 25th of M6, then a quarter of that width
XMG_src cc_gate vbp_load vdd vdd sg13_hv_pmos w=10u l=1u ng=1
XMG_top cc_gate cc_gate m6_copy vss sg13_hv_nmos w=0.6u l=1u ng=1
XMG_bot m6_copy m6_copy vss vss sg13_hv_nmos w=2.4u l=1u ng=1
XMD_gate cc_gate run_n vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* 10 pF puts the unity-gain frequency near 12 MHz with gm1 of 0.8 mS
XCc cc_top comp_mid cap_cmim w=81.6u l=81.6u

* rsil part of Rz, 70 squares
* With the switch's 1.2 to 1.6/gm6, Rz gm6 stays at 2.1 to 2.3 over the five corners, where
* rsil alone ran from 2.1 to 3.4 and its high end left a slow tail after a converter's kick.
XRz comp_mid out vss rsil w=0.5u l=35u b=0

.ends pbuf_comp
