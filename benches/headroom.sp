* pbuf headroom: VDS above VDSAT of every signal-path device, inputs at 1.4 and 2.4 V

.include cells/pbuf.spice

Vdd vdd 0 {vdd}
Vsrc src 0 1.4
Rsrc src in 1k
Cpin in 0 2p
Xdut in out vdd 0 vdd pbuf
Cload out 0 5p

.control
set num_threads=1

* one unit of each matched group, since its twins sit at the same bias
foreach level 1.4 2.4
  alter Vsrc dc = $level
  op
  if $level = 1.4
    set side = lo
  else
    set side = hi
  end
  let m1_{$side}_mv = 1000 * (@n.xdut.xamp.xcore.xm1a.nsg13_hv_nmos[vds] - @n.xdut.xamp.xcore.xm1a.nsg13_hv_nmos[vdss])
  let m2_{$side}_mv = 1000 * (@n.xdut.xamp.xcore.xm2a.nsg13_hv_nmos[vds] - @n.xdut.xamp.xcore.xm2a.nsg13_hv_nmos[vdss])
  let mt_{$side}_mv = 1000 * (@n.xdut.xamp.xbias.xmt.nsg13_hv_nmos[vds] - @n.xdut.xamp.xbias.xmt.nsg13_hv_nmos[vdss])
  let mf1_{$side}_mv = 1000 * (@n.xdut.xamp.xfold.xmf1a.nsg13_hv_pmos[vds] - @n.xdut.xamp.xfold.xmf1a.nsg13_hv_pmos[vdss])
  let mf2_{$side}_mv = 1000 * (@n.xdut.xamp.xfold.xmf2a.nsg13_hv_pmos[vds] - @n.xdut.xamp.xfold.xmf2a.nsg13_hv_pmos[vdss])
  let mp1_{$side}_mv = 1000 * (@n.xdut.xamp.xfold.xmp1a.nsg13_hv_pmos[vds] - @n.xdut.xamp.xfold.xmp1a.nsg13_hv_pmos[vdss])
  let mp2_{$side}_mv = 1000 * (@n.xdut.xamp.xfold.xmp2a.nsg13_hv_pmos[vds] - @n.xdut.xamp.xfold.xmp2a.nsg13_hv_pmos[vdss])
  let mc1_{$side}_mv = 1000 * (@n.xdut.xamp.xcore.xmc1a.nsg13_hv_nmos[vds] - @n.xdut.xamp.xcore.xmc1a.nsg13_hv_nmos[vdss])
  let mc2_{$side}_mv = 1000 * (@n.xdut.xamp.xcore.xmc2a.nsg13_hv_nmos[vds] - @n.xdut.xamp.xcore.xmc2a.nsg13_hv_nmos[vdss])
  let mb1_{$side}_mv = 1000 * (@n.xdut.xamp.xcore.xmb1a.nsg13_hv_nmos[vds] - @n.xdut.xamp.xcore.xmb1a.nsg13_hv_nmos[vdss])
  let mb2_{$side}_mv = 1000 * (@n.xdut.xamp.xcore.xmb2a.nsg13_hv_nmos[vds] - @n.xdut.xamp.xcore.xmb2a.nsg13_hv_nmos[vdss])
  let m6_{$side}_mv = 1000 * (@n.xdut.xamp.xstage2.xm6.nsg13_hv_nmos[vds] - @n.xdut.xamp.xstage2.xm6.nsg13_hv_nmos[vdss])
  let m7_{$side}_mv = 1000 * (@n.xdut.xamp.xstage2.xm7.nsg13_hv_pmos[vds] - @n.xdut.xamp.xstage2.xm7.nsg13_hv_pmos[vdss])
  print m1_{$side}_mv m2_{$side}_mv mt_{$side}_mv mf1_{$side}_mv mf2_{$side}_mv mp1_{$side}_mv mp2_{$side}_mv
  print mc1_{$side}_mv mc2_{$side}_mv mb1_{$side}_mv mb2_{$side}_mv m6_{$side}_mv m7_{$side}_mv
end
.endc

.end
