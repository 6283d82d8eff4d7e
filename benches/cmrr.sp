* pbuf CMRR at 1 mHz with out held at 1.9 V

.include cells/pbuf_amp.spice

Vdd vdd 0 {vdd}
Vcm cm 0 dc 1.9 ac 0

* inp = cm + servo + differential drive, inn = cm, each through the source impedance
Eservo shifted cm servo 0 1
Vdiff drive shifted dc 0 ac 0
Rsrc_p drive inp 1k
Cpin_p inp 0 2p
Rsrc_n cm inn 1k
Cpin_n inn 0 2p

Xdut inp inn out vdd 0 vdd pbuf_amp
Cload out 0 5p

* Integrating servo that holds out at 1.9 V. At 1 mHz its gain G/(2 pi f C) is 1.6e-10,
* which moves the open-loop figures by far less than 0.01 dB.
Vtarget target 0 1.9
Gservo 0 servo target out 1e-6
Cservo servo 0 1e6
Rservo servo 0 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 1.4 1.9 2.4
  alter Vcm dc = $level
  op
  wrdata op_{$level}.dat v(inn) v(out)
  alter Vdiff ac = 1
  ac lin 1 1m 1m
  wrdata differential_{$level}.dat v(out)
  alter Vdiff ac = 0
  alter Vcm ac = 1
  ac lin 1 1m 1m
  wrdata common_{$level}.dat v(out)
  alter Vcm ac = 0
end
.endc

.end
