* rrio_amp as a unity-gain buffer at VDD/2, operating point only: the CG bias line VCGP (set by
* the triode nfet MRG) and the saturation margins |VDS| - VDSAT of MG1 (top of the CG bias stack)
* and M25 (the pfet common-gate device), which VCGP's level trades against each other.
.include corner.spice
.include params.spice
.include dut.spice
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
IB VDD IBN {ibias}
VIN INP 0 {vdd/2}
XDUT VDD 0 INP OUT OUT EN IBN urvik_dut
CL OUT 0 10p
.control
op
let vcgp = v(xdut.xdut.vcgp)
let mg1_margin_v = abs(@m.xdut.xdut.xmg1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdut.xmg1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m25_margin_v = abs(@m.xdut.xdut.xm25.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdut.xm25.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo URVIK vcgp=$&vcgp mg1_margin_v=$&mg1_margin_v m25_margin_v=$&m25_margin_v
echo URVIK_DONE
quit
.endc
.end
