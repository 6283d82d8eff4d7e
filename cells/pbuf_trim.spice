* pbuf_trim: offset-trim DAC, up to 63 unit currents steered into one folding node

.subckt pbuf_trim vdd vss vbp vbn drain_p drain_n trim0 trim1 trim2 trim3 trim4 trim5 trim6

* pin buffers
Xpin0 vdd vss trim0 on0 off0 pbuf_pin
Xpin1 vdd vss trim1 on1 off1 pbuf_pin
Xpin2 vdd vss trim2 on2 off2 pbuf_pin
Xpin3 vdd vss trim3 on3 off3 pbuf_pin
Xpin4 vdd vss trim4 on4 off4 pbuf_pin
Xpin5 vdd vss trim5 on5 off5 pbuf_pin
Xpin6 vdd vss trim6 sign sign_n pbuf_pin

* unit current, flat over temperature
* gm1 follows 1/R and barely moves with temperature, and so does a sample's offset, so the
* unit is a voltage over an rppd of the reference's kind. MV1's Vsg (0.81 V, -0.8 mV/K) sits
* across RV, and MQ adds a fifth of the sum from the reference, whose PTAT slope cancels the
* rest. The step then moves by 1.2% or less from -40 to 85 C at the five corners.
* one NMOS reference unit, 2.35 uA for MV1
XMB ctat_drive vbn vss vss sg13_hv_nmos w=10u l=2u ng=1
XMV1 ctat_drive ctat_top vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XMV2 bias_sum ctat_drive ctat_top vdd sg13_hv_pmos w=10u l=1u ng=1
* 400 squares, 104 kohm, 7.8 uA at typ
XRV vdd ctat_top vss rppd w=0.5u l=200u b=0
* 0.47 pF of gate puts the MV1 and MV2 loop's crossing near 5 MHz, with 88 deg of margin
XCL vdd ctat_drive vdd vdd sg13_hv_pmos w=10u l=10u ng=1
* 1.9 uA, a fifth of a PMOS reference unit
XMQ bias_sum vbp vdd vdd sg13_hv_pmos w=2u l=4.4u ng=1

* mirror down to the unit gate line
* 12 to 1, then 16 unit fingers to one unit, sets the step near 74 uV at typ
XMX bias_sum bias_sum vss vss sg13_hv_nmos w=60u l=2u ng=12
XMY unit_gate bias_sum vss vss sg13_hv_nmos w=5u l=2u ng=1
XMD unit_gate unit_gate vdd vdd sg13_hv_pmos w=8u l=10u ng=16

* unit sources, one finger each
* 0.5u/10u at 58 nA and 0.2 V of overdrive: 1.4% sigma a unit, so the largest
* carry (31 to 32) keeps about 0.1 step of sigma
XU0 source0 unit_gate vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
XU1 source1 unit_gate vdd vdd sg13_hv_pmos w=1u l=10u ng=2
XU2 source2 unit_gate vdd vdd sg13_hv_pmos w=2u l=10u ng=4
XU3 source3 unit_gate vdd vdd sg13_hv_pmos w=4u l=10u ng=8
XU4 source4 unit_gate vdd vdd sg13_hv_pmos w=8u l=10u ng=16
XU5 source5 unit_gate vdd vdd sg13_hv_pmos w=16u l=10u ng=32

* steering, into the sign switch or dumped to vss
* An unselected group still runs, into vss, so a code change never waits for it.
XS0 steer off0 source0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
XS1 steer off1 source1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
XS2 steer off2 source2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
XS3 steer off3 source3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
XS4 steer off4 source4 vdd sg13_hv_pmos w=1u l=0.5u ng=1
XS5 steer off5 source5 vdd sg13_hv_pmos w=1u l=0.5u ng=1
XK0 source0 off0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XK1 source1 off1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XK2 source2 off2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XK3 source3 off3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XK4 source4 off4 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XK5 source5 off5 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* sign: current into drain_n raises out, into drain_p lowers it
XSN drain_n sign steer vdd sg13_hv_pmos w=1u l=0.5u ng=1
XSP drain_p sign_n steer vdd sg13_hv_pmos w=1u l=0.5u ng=1

* dummy units at the array's ends
XD1 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
XD2 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
XD3 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
XD4 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1

.ends pbuf_trim
