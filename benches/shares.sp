* pbuf noise shares at 10 kHz: the pair, folding sources and mirror bottoms against the total

.include cells/pbuf.spice

Vdd vdd 0 {vdd}
Vsrc src 0 dc 1.9 ac 1
Rsrc src in 1k noisy=0
Cpin in 0 2p
Xdut in out vdd 0 vdd pbuf
Cload out 0 5p

* One unit of each group, biased from the follower's operating point, with its drain current
* read by a zero-volt source. ngspice gives no per-device noise for the kit's OSDI devices,
* so each copy's current noise stands in for its twins in the follower. The sizes repeat
* those of cells/pbuf_core.spice and cells/pbuf_fold.spice, and post.tcl refuses a copy
* whose current differs from its twin's.
Vgate_pair gate_pair 0 1
Vsource_pair source_pair 0 0.5
Vdrain_pair drain_pair 0 2
Vread_pair drain_pair unit_pair 0
XNpair unit_pair gate_pair source_pair 0 sg13_hv_nmos w=128u l=2.4u ng=8
Hpair noise_pair 0 Vread_pair 1

Vgate_fold gate_fold 0 2
Vdrain_fold drain_fold 0 2
Vread_fold drain_fold unit_fold 0
XNfold unit_fold gate_fold vdd vdd sg13_hv_pmos w=28u l=4.4u ng=2
Hfold noise_fold 0 Vread_fold 1

Vgate_mirror gate_mirror 0 1
Vdrain_mirror drain_mirror 0 1
Vread_mirror drain_mirror unit_mirror 0
XNmirror unit_mirror gate_mirror 0 0 sg13_hv_nmos w=12u l=4.65u ng=1
Hmirror noise_mirror 0 Vread_mirror 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op_1.9.dat v(in) v(out)

* copies at the bias of M1a, MF1a and MB1a
alter Vgate_pair dc = v(in)
alter Vsource_pair dc = v(xdut.xamp.tail)
alter Vdrain_pair dc = v(xdut.xamp.drain_p)
alter Vgate_fold dc = v(xdut.xamp.vbp)
alter Vdrain_fold dc = v(xdut.xamp.drain_p)
alter Vgate_mirror dc = v(xdut.xamp.mirror_in)
alter Vdrain_mirror dc = v(xdut.xamp.xcore.mirror_bottom_in)
op
let gm_pair = @n.xdut.xamp.xcore.xm1a.nsg13_hv_nmos[gm]
let id_pair = @n.xdut.xamp.xcore.xm1a.nsg13_hv_nmos[ids]
let id_fold = @n.xdut.xamp.xfold.xmf1a.nsg13_hv_pmos[ids]
let id_mirror = @n.xdut.xamp.xcore.xmb1a.nsg13_hv_nmos[ids]
let copy_pair = i(Vread_pair)
let copy_fold = -i(Vread_fold)
let copy_mirror = i(Vread_mirror)
wrdata units.dat gm_pair id_pair copy_pair id_fold copy_fold id_mirror copy_mirror

* each analysis opens its own plot, so each result is carried over as a variable
noise v(out) Vsrc lin 1 10k 10k
let density = inoise_spectrum
set total = $&density
noise v(noise_pair) Vsrc lin 1 10k 10k
let density = onoise_spectrum
set pair = $&density
noise v(noise_fold) Vsrc lin 1 10k 10k
let density = onoise_spectrum
set fold = $&density
noise v(noise_mirror) Vsrc lin 1 10k 10k
let total = $total
let pair = $pair
let fold = $fold
let mirror = onoise_spectrum
wrdata shares.dat total pair fold mirror
.endc

.end
