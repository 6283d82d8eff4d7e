* pbuf_trimmed: offset of the follower at all 128 trim codes, input at 1.9 V

* the cells, for the block configurations, each of which supplies only its own block
.include cells/pbuf_core.spice
.include cells/pbuf_fold.spice
.include cells/pbuf_stage2.spice
.include cells/pbuf_comp.spice
.include cells/pbuf_ref.spice
.include cells/pbuf_bias.spice
.include cells/pbuf_ctl.spice
.include cells/pbuf_pin.spice
.include cells/pbuf_trim.spice
.include cells/pbuf_trimmed.spice

Vdd vdd 0 {vdd}
Vsrc src 0 1.9
Rsrc src in 1k
Cpin in 0 2p
Xdut in out vdd 0 vdd trim0 trim1 trim2 trim3 trim4 trim5 trim6 pbuf_trimmed
Cload out 0 5p

* The trim register, as the bits of the swept code at vdd or vss. One DC sweep carries each
* code's solution over to the next, where 128 separate operating points take four times as long.
Vcode code 0 0
Btrim0 trim0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Btrim1 trim1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Btrim2 trim2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Btrim3 trim3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Btrim4 trim4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Btrim5 trim5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Btrim6 trim6 0 v = v(vdd) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))

.control
set num_threads=1
* KLU, because with the default solver every code that flips a pin buffer at ss needs gmin
* stepping, which takes the sweep at slow from about 8 to over 30 minutes
option klu
set wr_singlescale
set wr_vecnames
dc Vcode 0 127 1
wrdata codes.dat v(in) v(out)
.endc

.end
