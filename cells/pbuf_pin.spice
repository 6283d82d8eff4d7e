* pbuf_pin: input buffer for a static control pin, on follows the pin and off is its complement

* a Schmitt trigger and two inverters
* The trigger's 0.9 V of hysteresis keeps a slow or mid-level pin from leaving a switch half
* on, and its long devices hold the current of a pin parked at mid-supply to a few uA.
.subckt pbuf_pin vdd vss pin on off
XP1 p_mid pin vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1
XP2 pin_n pin p_mid vdd sg13_hv_pmos w=0.5u l=4u ng=1
XN2 pin_n pin n_mid vss sg13_hv_nmos w=0.5u l=8u ng=1
XN1 n_mid pin vss vss sg13_hv_nmos w=0.5u l=8u ng=1
XP3 p_mid pin_n vss vdd sg13_hv_pmos w=0.5u l=4u ng=1
XN3 n_mid pin_n vdd vss sg13_hv_nmos w=0.5u l=8u ng=1
XPA on pin_n vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XNA on pin_n vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XPB off on vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XNB off on vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends pbuf_pin
