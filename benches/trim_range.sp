* pbuf_trimmed: offset of the follower at code zero and at both end codes, input at 1.9 V,
* at the corner and from -40 to 85 C

.include cells/pbuf_trimmed.spice

Vdd vdd 0 {vdd}
Vsrc src 0 1.9
Rsrc src in 1k
Cpin in 0 2p
Xdut in out vdd 0 vdd trim0 trim1 trim2 trim3 trim4 trim5 trim6 pbuf_trimmed
Cload out 0 5p

* each pin copies vdd through a gain of 1 or 0
Etrim0 trim0 0 vdd 0 0
Etrim1 trim1 0 vdd 0 0
Etrim2 trim2 0 vdd 0 0
Etrim3 trim3 0 vdd 0 0
Etrim4 trim4 0 vdd 0 0
Etrim5 trim5 0 vdd 0 0
Etrim6 trim6 0 vdd 0 0

.control
set num_threads=1
* KLU, because with the default solver most operating points at ss and -40 C fail gmin and
* source stepping on the trim pins' buffers and come from ngspice's transient fallback
option klu
set wr_singlescale
set wr_vecnames
op
wrdata code_0.dat v(in) v(out)
dc temp -40 85 62.5
wrdata drift_0.dat v(in) v(out)
foreach bit 0 1 2 3 4 5
  alter Etrim{$bit} gain = 1
end
op
wrdata code_63.dat v(in) v(out)
dc temp -40 85 62.5
wrdata drift_63.dat v(in) v(out)
alter Etrim6 gain = 1
op
wrdata code_127.dat v(in) v(out)
dc temp -40 85 62.5
wrdata drift_127.dat v(in) v(out)
.endc

.end
