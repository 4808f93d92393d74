* tb_devices: the kit's device data behind ramp_gen's hand analysis, at one corner.
*
* - pnp (Q1/Q2 type): VEB at the unit current IU, at 2 IU and at the ramp current
* - R1 (res_xhigh_po_0p35) as drawn, and at half its length (resistance per length -> sheet)
* - one MIM unit of C1: capacitance from an AC current at 1 MHz
* - the self-cascode pMOS unit (m_mir copies of the matched upper device mp_mir over one mp_bot)
*   as the diode that sets VBP at IU; the ramp source (ramp_units units on the same VBP) swept over
*   its drain voltage: I(V) behind the ramp's linearity
* - MPB (buffer bias, m_pb copies of mp_top) at the buffer's IBIAS pin voltage
* - M1 at IU with its source on a pnp emitter (body effect as in the block): VGS, VDSAT
* - MRST: on-resistance at VDS = 0 with its source at the ramp's start voltage (Q2's emitter),
*   off-leakage at the end of the ramp
* - start-up pull-up MS3/MS3B: its static current; Cox of both device kinds (10/10 in inversion)
*
* By hand: a run folder from `urvik hand ramp_gen` holds corner.spice and params.spice; cd there
* and run `ngspice -b tb_devices.spice`.
.include corner.spice
.include params.spice
VSUP sup 0 {vdd}

* pnp: VEB at IU, 2 IU, ramp current
IQA 0 ea {iu*1e-6}
XQA 0 0 ea sky130_fd_pr__pnp_05v5_W3p40L3p40
IQB 0 eb {2*iu*1e-6}
XQB 0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40
IQR 0 e2 {ramp_units*iu*1e-6}
XQR 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 as drawn and at half its length
VR1 r1 0 1
XR1 r1 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={l_r1} mult=1
VR2 r2 0 1
XR2 r2 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={l_r1/2} mult=1

* one MIM unit
VC c1 0 dc 0 ac 1
XC1 c1 0 sky130_fd_pr__cap_mim_m3_1 W={w_c1} L={l_c1} MF=1 m=1

* self-cascode diode unit at IU: VBP
ID vbp 0 {iu*1e-6}
XDT xd vbp sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_mp_mir} L={l_mp_mir} nf=1 m={m_mir}
XDB vbp vbp xd sup sky130_fd_pr__pfet_g5v0d10v5 W={w_mp_bot} L={l_mp_bot} nf=1
* ramp source on VBP, drain held by VDR (swept)
XRT xr vbp sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_mp_mir} L={l_mp_mir} nf=1 m={ramp_units*m_mir}
XRB dr vbp xr sup sky130_fd_pr__pfet_g5v0d10v5 W={w_mp_bot} L={l_mp_bot} nf=1 m={ramp_units}
VDR dr 0 0.7
* MPB at the buffer's IBIAS pin voltage
XPB db vbp sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_mp_top} L={l_mp_top} nf=1 m={m_pb}
VDB db 0 {v_ibias}

* M1 (diode) at IU on a pnp emitter
IM1 sup g {iu*1e-6}
XM1 g g em 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_mn_pair} L={l_mn_pair} nf=1
XQM 0 0 em sky130_fd_pr__pnp_05v5_W3p40L3p40

* MRST on (VDS = 0, source at the start voltage) and off (drain at VDD - 0.3 V)
XSW dsw sup e2 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_m_rst} L={l_m_rst} nf=1
VSW dsw e2 0
XSO doff 0 e2 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_m_rst} L={l_m_rst} nf=1
VSO doff 0 {vdd-0.3}

* start-up pull-up (gates at VSS: enabled), X held low
XPU1 0 0 xpu sup sky130_fd_pr__pfet_g5v0d10v5 W={w_m_su_pu} L={l_m_su_pu} nf=1
XPU2 xpu 0 sup sup sky130_fd_pr__pfet_g5v0d10v5 W={w_m_su_pu} L={l_m_su_pu} nf=1

* Cox: 10/10 devices in strong inversion
XCN 0 sup 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1
XCP sup 0 sup sup sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10 nf=1

.control
op
let veb_u = v(ea)
let veb_2u = v(eb)
let veb_r = v(e2)
let r1 = 1/abs(vr1#branch)
let r1h = 1/abs(vr2#branch)
let vsg_d = v(sup) - v(vbp)
let vsd_top = v(sup) - v(xd)
let vbpv = v(vbp)
let ib = abs(vdb#branch)
let vgs1 = v(g) - v(em)
let vth1 = abs(@m.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth])
let vdsat1 = abs(@m.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let cgg1 = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let vdsat_top = abs(@m.xdt.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let ron = 1/@m.xsw.msky130_fd_pr__nfet_g5v0d10v5[gds]
let ioff = abs(vso#branch)
let isu = abs(@m.xpu2.msky130_fd_pr__pfet_g5v0d10v5[id])
let coxn = @m.xcn.msky130_fd_pr__nfet_g5v0d10v5[cgg]/100
let coxp = @m.xcp.msky130_fd_pr__pfet_g5v0d10v5[cgg]/100
let cgvbp = @m.xdt.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xdb.msky130_fd_pr__pfet_g5v0d10v5[cgg]
echo "URVIK role=pnp veb_u_v=$&veb_u veb_2u_v=$&veb_2u veb_ramp_v=$&veb_r"
echo "URVIK role=r1 r1_ohm=$&r1 r1_half_ohm=$&r1h"
echo "URVIK role=mos vsg_d_v=$&vsg_d vsd_top_v=$&vsd_top vbp_v=$&vbpv vdsat_top_v=$&vdsat_top i_ibias_a=$&ib vgs1_v=$&vgs1 vth1_v=$&vth1 vdsat1_v=$&vdsat1 cgg1_f=$&cgg1 cg_unit_f=$&cgvbp ron_ohm=$&ron ioff_a=$&ioff isu_a=$&isu coxn_f_per_um2=$&coxn coxp_f_per_um2=$&coxp"
* the ramp source's output characteristic (points above VDD are dropped by the hand analysis)
dc VDR 0 3.6 0.05
let io = abs(vdr#branch)
let vs = v(dr)
let k = 0
while k < length(io)
  let a = vs[k]
  let b = io[k]
  echo "URVIK role=iv v=$&a i_a=$&b"
  let k = k + 1
end
ac lin 1 1meg 1meg
let cu = abs(imag(vc#branch))/(2*pi*1e6)
echo "URVIK role=mim c_unit_f=$&cu"
echo "URVIK_DONE"
quit
.endc
.end
