* tb_devices: operating point of each device role of rrio_amp at its designed current,
* the off-state leakage of the output devices, and the common-gate devices shrunk at fixed VGS.
*
* Role <r>: XD_<r>, diode-connected and fed with id_<r>, gives VGS, gm, VDSAT, Vth and the
* capacitances at the designed current; XO_<r>, same gate voltage, drain held at vds_<r>, gives
* gds and CDD at the operating VDS (its current differs from id_<r> by DIBL; reported as
* id_vds_a so the hand analysis can scale gds). nfet sources at 0, pfet sources at the supply.
* Body effect of the input pairs is not modelled (sources near a rail at the range ends).
*
* Shrink: XS_cg_n/XS_cg_p are the common-gate devices with W scaled by k_shrink at the VGS of
* the nominal device (their gates stay on the bias line when M25/M26 are shrunk in the amp).
*
* By hand: a run folder from `urvik hand rrio_amp` holds corner.spice and params.spice; cd
* there and run `ngspice -b tb_devices.spice`.
.include corner.spice
.include params.spice
.param k_shrink=1
VSUP sup 0 {vdd}

XD_in_n g_in_n g_in_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_in_n} L={l_in_n} nf=1
I_in_n sup g_in_n {id_in_n*1e-6}
XO_in_n d_in_n g_in_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_in_n} L={l_in_n} nf=1
VD_in_n d_in_n 0 {vds_in_n}
XD_in_p g_in_p g_in_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_in_p} L={l_in_p} nf=1
I_in_p g_in_p 0 {id_in_p*1e-6}
XO_in_p d_in_p g_in_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_in_p} L={l_in_p} nf=1
VD_in_p sup d_in_p {vds_in_p}
XD_tail_n g_tail_n g_tail_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_tail_n} L={l_tail_n} nf=1
I_tail_n sup g_tail_n {id_tail_n*1e-6}
XO_tail_n d_tail_n g_tail_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_tail_n} L={l_tail_n} nf=1
VD_tail_n d_tail_n 0 {vds_tail_n}
XD_tail_p g_tail_p g_tail_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_tail_p} L={l_tail_p} nf=1
I_tail_p g_tail_p 0 {id_tail_p*1e-6}
XO_tail_p d_tail_p g_tail_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_tail_p} L={l_tail_p} nf=1
VD_tail_p sup d_tail_p {vds_tail_p}
XD_src_p g_src_p g_src_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_src_p} L={l_src_p} nf=1
I_src_p g_src_p 0 {id_src_p*1e-6}
XO_src_p d_src_p g_src_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_src_p} L={l_src_p} nf=1
VD_src_p sup d_src_p {vds_src_p}
XD_cas_p g_cas_p g_cas_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_cas_p} L={l_cas_p} nf=1
I_cas_p g_cas_p 0 {id_cas_p*1e-6}
XO_cas_p d_cas_p g_cas_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_cas_p} L={l_cas_p} nf=1
VD_cas_p sup d_cas_p {vds_cas_p}
XD_snk_n g_snk_n g_snk_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_snk_n} L={l_snk_n} nf=1
I_snk_n sup g_snk_n {id_snk_n*1e-6}
XO_snk_n d_snk_n g_snk_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_snk_n} L={l_snk_n} nf=1
VD_snk_n d_snk_n 0 {vds_snk_n}
XD_cas_n g_cas_n g_cas_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_cas_n} L={l_cas_n} nf=1
I_cas_n sup g_cas_n {id_cas_n*1e-6}
XO_cas_n d_cas_n g_cas_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_cas_n} L={l_cas_n} nf=1
VD_cas_n d_cas_n 0 {vds_cas_n}
XD_ab_p g_ab_p g_ab_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_ab_p} L={l_ab_p} nf=1
I_ab_p g_ab_p 0 {id_ab_p*1e-6}
XO_ab_p d_ab_p g_ab_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_ab_p} L={l_ab_p} nf=1
VD_ab_p sup d_ab_p {vds_ab_p}
XD_ab_n g_ab_n g_ab_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_ab_n} L={l_ab_n} nf=1
I_ab_n sup g_ab_n {id_ab_n*1e-6}
XO_ab_n d_ab_n g_ab_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_ab_n} L={l_ab_n} nf=1
VD_ab_n d_ab_n 0 {vds_ab_n}
XD_cg_p g_cg_p g_cg_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_cg_p} L={l_cg_p} nf=1
I_cg_p g_cg_p 0 {id_cg_p*1e-6}
XO_cg_p d_cg_p g_cg_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_cg_p} L={l_cg_p} nf=1
VD_cg_p sup d_cg_p {vds_cg_p}
XD_cg_n g_cg_n g_cg_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_cg_n} L={l_cg_n} nf=1
I_cg_n sup g_cg_n {id_cg_n*1e-6}
XO_cg_n d_cg_n g_cg_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_cg_n} L={l_cg_n} nf=1
VD_cg_n d_cg_n 0 {vds_cg_n}
XD_out_p g_out_p g_out_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_out_p} L={l_out_p} nf=1
I_out_p g_out_p 0 {id_out_p*1e-6}
XO_out_p d_out_p g_out_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_out_p} L={l_out_p} nf=1
VD_out_p sup d_out_p {vds_out_p}
XD_out_n g_out_n g_out_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_out_n} L={l_out_n} nf=1
I_out_n sup g_out_n {id_out_n*1e-6}
XO_out_n d_out_n g_out_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_out_n} L={l_out_n} nf=1
VD_out_n d_out_n 0 {vds_out_n}

* output devices off (VGS = 0, |VDS| = VDD): leakage for the disabled current
XL_out_n sup 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_out_n} L={l_out_n} nf=1
XL_out_p 0 sup sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_out_p} L={l_out_p} nf=1
* common-gate devices shrunk at fixed VGS
XS_cg_n ds_cg_n g_cg_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_cg_n*k_shrink} L={l_cg_n} nf=1
VS_cg_n ds_cg_n 0 {vds_cg_n}
XS_cg_p ds_cg_p g_cg_p sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_cg_p*k_shrink} L={l_cg_p} nf=1
VS_cg_p sup ds_cg_p {vds_cg_p}

.control
op
foreach r in_n tail_n snk_n cas_n ab_n cg_n out_n
  let vgs = v(g_$r)
  let gm = @m.xd_{$r}.msky130_fd_pr__nfet_g5v0d10v5[gm]
  let vdsat = abs(@m.xd_{$r}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let vth = abs(@m.xd_{$r}.msky130_fd_pr__nfet_g5v0d10v5[vth])
  let cgg = @m.xd_{$r}.msky130_fd_pr__nfet_g5v0d10v5[cgg]
  let cgd = -@m.xd_{$r}.msky130_fd_pr__nfet_g5v0d10v5[cgd]
  let css = @m.xd_{$r}.msky130_fd_pr__nfet_g5v0d10v5[css]
  let cdd = @m.xo_{$r}.msky130_fd_pr__nfet_g5v0d10v5[cdd]
  let ido = abs(@m.xo_{$r}.msky130_fd_pr__nfet_g5v0d10v5[id])
  let gds = @m.xo_{$r}.msky130_fd_pr__nfet_g5v0d10v5[gds]
  echo "URVIK role=$r vgs_v=$&vgs gm_s=$&gm vdsat_v=$&vdsat vth_v=$&vth cgg_f=$&cgg cgd_f=$&cgd css_f=$&css cdd_f=$&cdd gds_s=$&gds id_vds_a=$&ido"
end
foreach r in_p tail_p src_p cas_p ab_p cg_p out_p
  let vgs = v(sup) - v(g_$r)
  let gm = @m.xd_{$r}.msky130_fd_pr__pfet_g5v0d10v5[gm]
  let vdsat = abs(@m.xd_{$r}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let vth = abs(@m.xd_{$r}.msky130_fd_pr__pfet_g5v0d10v5[vth])
  let cgg = @m.xd_{$r}.msky130_fd_pr__pfet_g5v0d10v5[cgg]
  let cgd = -@m.xd_{$r}.msky130_fd_pr__pfet_g5v0d10v5[cgd]
  let css = @m.xd_{$r}.msky130_fd_pr__pfet_g5v0d10v5[css]
  let cdd = @m.xo_{$r}.msky130_fd_pr__pfet_g5v0d10v5[cdd]
  let ido = abs(@m.xo_{$r}.msky130_fd_pr__pfet_g5v0d10v5[id])
  let gds = @m.xo_{$r}.msky130_fd_pr__pfet_g5v0d10v5[gds]
  echo "URVIK role=$r vgs_v=$&vgs gm_s=$&gm vdsat_v=$&vdsat vth_v=$&vth cgg_f=$&cgg cgd_f=$&cgd css_f=$&css cdd_f=$&cdd gds_s=$&gds id_vds_a=$&ido"
end
let ileak = abs(@m.xl_out_n.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xl_out_p.msky130_fd_pr__pfet_g5v0d10v5[id])
echo "URVIK role=leak_out ioff_a=$&ileak"
foreach k 1 0.7 0.5 0.35 0.25 0.18 0.14 0.11
  alterparam k_shrink = $k
  reset
  op
  let gmn = @m.xs_cg_n.msky130_fd_pr__nfet_g5v0d10v5[gm]
  let gmp = @m.xs_cg_p.msky130_fd_pr__pfet_g5v0d10v5[gm]
  let csn = @m.xs_cg_n.msky130_fd_pr__nfet_g5v0d10v5[css]
  let csp = @m.xs_cg_p.msky130_fd_pr__pfet_g5v0d10v5[css]
  let idn = abs(@m.xs_cg_n.msky130_fd_pr__nfet_g5v0d10v5[id])
  echo "URVIK role=cg_shrink k=$k gm_n_s=$&gmn gm_p_s=$&gmp css_n_f=$&csn css_p_f=$&csp id_n_a=$&idn"
end
echo "URVIK_DONE"
quit
.endc
.end
