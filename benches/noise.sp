* pbuf input-referred noise of the follower at 1.9 V

.include cells/pbuf.spice

Vdd vdd 0 {vdd}
Vsrc src 0 dc 1.9 ac 1
* the source resistor is kept out of the figure
Rsrc src in 1k noisy=0
Cpin in 0 2p
Xdut in out vdd 0 vdd pbuf
Cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op_1.9.dat v(in) v(out)
noise v(out) Vsrc dec 20 10 10meg
setplot noise1
wrdata noise.dat inoise_spectrum
.endc

.end
