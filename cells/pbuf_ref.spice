* pbuf_ref: beta-multiplier current reference with start-up

.subckt pbuf_ref vdd vss vbp vbn run run_n

* PMOS mirror, one of 10.67 units in each folding source, at its length, 0.5 V of overdrive
XMR1 vbp vbp vdd vdd sg13_hv_pmos w=10.5u l=4.4u ng=1
XMR2 vbn vbp vdd vdd sg13_hv_pmos w=10.5u l=4.4u ng=1

* NMOS pair, K = 4, at 0.5 uA a square like the input pair, so gm1 follows 1/R
* unit 10u/2u, shared with the tail and the bias sinks
XMN1 vbn vbn vss vss sg13_hv_nmos w=40u l=2u ng=4
XMN2 vbp vbn source_r vss sg13_hv_nmos w=160u l=2u ng=16

* R on the NMOS side, bulk at vss: 26 squares, 6.8 kohm for 9.5 uA a branch.
* The pair sits in moderate inversion, so that is 1.8 times UT ln(K)/R.
XR source_r vss vss rppd w=1u l=26u b=0

* start-up: MS1 pulls vbp down until vbn runs, then MS2 holds its gate low
* MS1 is small, since a few uA start the loop, and leaks only fA once off.
* MS2 is one reference unit and sinks far more than the stack's 1.2 uA.
XMS1 vbp startup vss vss sg13_hv_nmos w=1u l=1u ng=1
XMS2 startup vbn vss vss sg13_hv_nmos w=10u l=2u ng=1

* pull-up, 40 um of channel so that it draws only 1.2 uA
XMS3a startup vss pull_1 vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS3b pull_1 vss pull_2 vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS3c pull_2 vss pull_3 vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS3d pull_3 vss pull_4 vdd sg13_hv_pmos w=0.5u l=10u ng=1

* power-down
* The pull-up chain would still draw 1.2 uA into a clamped start-up node, so it is opened at
* its vdd end, and the start-up node is held low. Raising run then starts the loop through
* MS1 exactly as at power-on.
XMD_pull pull_4 run_n vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMD_startup startup run_n vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMD_vbp vbp run vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMD_vbn vbn run_n vss vss sg13_hv_nmos w=2u l=0.5u ng=1

.ends pbuf_ref
