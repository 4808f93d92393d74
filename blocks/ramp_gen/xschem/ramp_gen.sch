v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp_gen: ramp generator of an 8-bit single-slope ADC (VBE/R bias, MIM ramp capacitor, rrio_amp buffer). Sizes: sizing.yaml; reasons: design.md} -40 -200 0 0 0.4 0.4 {}
T {enable: EN low pulls VBP to VDD (MDP) and G to VSS (MDN), holds the start-up off (MS4); ENB from MEP/MEN; RSTB from MRP/MRN for the dummy MRD} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MEP
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=ENB}
C {lab_pin.sym} 20 50 1 0 {name=l2 sig_type=std_logic lab=ENB}
N -20 0 -50 0 {lab=EN}
C {lab_pin.sym} -50 0 0 0 {name=l3 sig_type=std_logic lab=EN}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MEN
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 280 -30 280 -50 {lab=ENB}
C {lab_pin.sym} 280 -50 3 0 {name=l5 sig_type=std_logic lab=ENB}
N 280 30 280 50 {lab=VSS}
C {lab_pin.sym} 280 50 1 0 {name=l6 sig_type=std_logic lab=VSS}
N 240 0 210 0 {lab=EN}
C {lab_pin.sym} 210 0 0 0 {name=l7 sig_type=std_logic lab=EN}
N 280 0 320 0 {lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MDP
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 540 -30 540 -50 {lab=VDD}
C {lab_pin.sym} 540 -50 3 0 {name=l9 sig_type=std_logic lab=VDD}
N 540 30 540 50 {lab=VBP}
C {lab_pin.sym} 540 50 1 0 {name=l10 sig_type=std_logic lab=VBP}
N 500 0 470 0 {lab=EN}
C {lab_pin.sym} 470 0 0 0 {name=l11 sig_type=std_logic lab=EN}
N 540 0 580 0 {lab=VDD}
C {lab_pin.sym} 580 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MDN
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 800 -30 800 -50 {lab=G}
C {lab_pin.sym} 800 -50 3 0 {name=l13 sig_type=std_logic lab=G}
N 800 30 800 50 {lab=VSS}
C {lab_pin.sym} 800 50 1 0 {name=l14 sig_type=std_logic lab=VSS}
N 760 0 730 0 {lab=ENB}
C {lab_pin.sym} 730 0 0 0 {name=l15 sig_type=std_logic lab=ENB}
N 800 0 840 0 {lab=VSS}
C {lab_pin.sym} 840 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MRP
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1060 -30 1060 -50 {lab=VDD}
C {lab_pin.sym} 1060 -50 3 0 {name=l17 sig_type=std_logic lab=VDD}
N 1060 30 1060 50 {lab=RSTB}
C {lab_pin.sym} 1060 50 1 0 {name=l18 sig_type=std_logic lab=RSTB}
N 1020 0 990 0 {lab=RST}
C {lab_pin.sym} 990 0 0 0 {name=l19 sig_type=std_logic lab=RST}
N 1060 0 1100 0 {lab=VDD}
C {lab_pin.sym} 1100 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MRN
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1320 -30 1320 -50 {lab=RSTB}
C {lab_pin.sym} 1320 -50 3 0 {name=l21 sig_type=std_logic lab=RSTB}
N 1320 30 1320 50 {lab=VSS}
C {lab_pin.sym} 1320 50 1 0 {name=l22 sig_type=std_logic lab=VSS}
N 1280 0 1250 0 {lab=RST}
C {lab_pin.sym} 1250 0 0 0 {name=l23 sig_type=std_logic lab=RST}
N 1320 0 1360 0 {lab=VSS}
C {lab_pin.sym} 1360 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {bias core: IU = VEB(Q1)/R1. M1 (diode, on Q1's emitter) and M2 (on R1) carry the same current from the self-cascode mirror (MPDT/MPDB diode sets VBP, MP1T/MP1B feed G): VGS(M1) = VGS(M2) puts VEB across R1} -40 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=MPDT
L=20
W=2.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 230 20 210 {lab=VDD}
C {lab_pin.sym} 20 210 3 0 {name=l25 sig_type=std_logic lab=VDD}
N 20 290 20 310 {lab=XD}
C {lab_pin.sym} 20 310 1 0 {name=l26 sig_type=std_logic lab=XD}
N -20 260 -50 260 {lab=VBP}
C {lab_pin.sym} -50 260 0 0 {name=l27 sig_type=std_logic lab=VBP}
N 20 260 60 260 {lab=VDD}
C {lab_pin.sym} 60 260 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 260 0 0 {name=MPDB
L=1
W=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 280 230 280 210 {lab=XD}
C {lab_pin.sym} 280 210 3 0 {name=l29 sig_type=std_logic lab=XD}
N 280 290 280 310 {lab=VBP}
C {lab_pin.sym} 280 310 1 0 {name=l30 sig_type=std_logic lab=VBP}
N 240 260 210 260 {lab=VBP}
C {lab_pin.sym} 210 260 0 0 {name=l31 sig_type=std_logic lab=VBP}
N 280 260 320 260 {lab=VDD}
C {lab_pin.sym} 320 260 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 260 0 0 {name=M2
L=4
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 540 230 540 210 {lab=VBP}
C {lab_pin.sym} 540 210 3 0 {name=l33 sig_type=std_logic lab=VBP}
N 540 290 540 310 {lab=S}
C {lab_pin.sym} 540 310 1 0 {name=l34 sig_type=std_logic lab=S}
N 500 260 470 260 {lab=G}
C {lab_pin.sym} 470 260 0 0 {name=l35 sig_type=std_logic lab=G}
N 540 260 580 260 {lab=VSS}
C {lab_pin.sym} 580 260 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 260 0 0 {name=R1 L=179 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 780 230 780 210 {lab=S}
C {lab_pin.sym} 780 210 3 0 {name=l37 sig_type=std_logic lab=S}
N 780 290 780 310 {lab=VSS}
C {lab_pin.sym} 780 310 1 0 {name=l38 sig_type=std_logic lab=VSS}
N 760 260 730 260 {lab=VSS}
C {lab_pin.sym} 730 260 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 260 0 0 {name=MP1T
L=20
W=2.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1060 230 1060 210 {lab=VDD}
C {lab_pin.sym} 1060 210 3 0 {name=l40 sig_type=std_logic lab=VDD}
N 1060 290 1060 310 {lab=X1}
C {lab_pin.sym} 1060 310 1 0 {name=l41 sig_type=std_logic lab=X1}
N 1020 260 990 260 {lab=VBP}
C {lab_pin.sym} 990 260 0 0 {name=l42 sig_type=std_logic lab=VBP}
N 1060 260 1100 260 {lab=VDD}
C {lab_pin.sym} 1100 260 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 260 0 0 {name=MP1B
L=1
W=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1320 230 1320 210 {lab=X1}
C {lab_pin.sym} 1320 210 3 0 {name=l44 sig_type=std_logic lab=X1}
N 1320 290 1320 310 {lab=G}
C {lab_pin.sym} 1320 310 1 0 {name=l45 sig_type=std_logic lab=G}
N 1280 260 1250 260 {lab=VBP}
C {lab_pin.sym} 1250 260 0 0 {name=l46 sig_type=std_logic lab=VBP}
N 1320 260 1360 260 {lab=VDD}
C {lab_pin.sym} 1360 260 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 260 0 0 {name=M1
L=4
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1580 230 1580 210 {lab=G}
C {lab_pin.sym} 1580 210 3 0 {name=l48 sig_type=std_logic lab=G}
N 1580 290 1580 310 {lab=E}
C {lab_pin.sym} 1580 310 1 0 {name=l49 sig_type=std_logic lab=E}
N 1540 260 1510 260 {lab=G}
C {lab_pin.sym} 1510 260 0 0 {name=l50 sig_type=std_logic lab=G}
N 1580 260 1620 260 {lab=VSS}
C {lab_pin.sym} 1620 260 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1820 260 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
N 1840 230 1840 210 {lab=E}
C {lab_pin.sym} 1840 210 3 0 {name=l52 sig_type=std_logic lab=E}
N 1840 290 1840 310 {lab=VSS}
C {lab_pin.sym} 1840 310 1 0 {name=l53 sig_type=std_logic lab=VSS}
N 1800 260 1770 260 {lab=VSS}
C {lab_pin.sym} 1770 260 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {start-up: while G is low, the weak pull-up MS3/MS3B lifts X and MS1 pulls VBP down; once the core runs MS2 (gate G) holds X low and MS1 off} -40 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 520 0 0 {name=MS1
L=1
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 490 20 470 {lab=VBP}
C {lab_pin.sym} 20 470 3 0 {name=l55 sig_type=std_logic lab=VBP}
N 20 550 20 570 {lab=VSS}
C {lab_pin.sym} 20 570 1 0 {name=l56 sig_type=std_logic lab=VSS}
N -20 520 -50 520 {lab=X}
C {lab_pin.sym} -50 520 0 0 {name=l57 sig_type=std_logic lab=X}
N 20 520 60 520 {lab=VSS}
C {lab_pin.sym} 60 520 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 520 0 0 {name=MS2
L=1
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 280 490 280 470 {lab=X}
C {lab_pin.sym} 280 470 3 0 {name=l59 sig_type=std_logic lab=X}
N 280 550 280 570 {lab=VSS}
C {lab_pin.sym} 280 570 1 0 {name=l60 sig_type=std_logic lab=VSS}
N 240 520 210 520 {lab=G}
C {lab_pin.sym} 210 520 0 0 {name=l61 sig_type=std_logic lab=G}
N 280 520 320 520 {lab=VSS}
C {lab_pin.sym} 320 520 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 520 0 0 {name=MS3
L=20
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 540 490 540 470 {lab=XS3}
C {lab_pin.sym} 540 470 3 0 {name=l63 sig_type=std_logic lab=XS3}
N 540 550 540 570 {lab=X}
C {lab_pin.sym} 540 570 1 0 {name=l64 sig_type=std_logic lab=X}
N 500 520 470 520 {lab=ENB}
C {lab_pin.sym} 470 520 0 0 {name=l65 sig_type=std_logic lab=ENB}
N 540 520 580 520 {lab=VDD}
C {lab_pin.sym} 580 520 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 520 0 0 {name=MS3B
L=20
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 800 490 800 470 {lab=VDD}
C {lab_pin.sym} 800 470 3 0 {name=l67 sig_type=std_logic lab=VDD}
N 800 550 800 570 {lab=XS3}
C {lab_pin.sym} 800 570 1 0 {name=l68 sig_type=std_logic lab=XS3}
N 760 520 730 520 {lab=ENB}
C {lab_pin.sym} 730 520 0 0 {name=l69 sig_type=std_logic lab=ENB}
N 800 520 840 520 {lab=VDD}
C {lab_pin.sym} 840 520 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 520 0 0 {name=MS4
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1060 490 1060 470 {lab=X}
C {lab_pin.sym} 1060 470 3 0 {name=l71 sig_type=std_logic lab=X}
N 1060 550 1060 570 {lab=VSS}
C {lab_pin.sym} 1060 570 1 0 {name=l72 sig_type=std_logic lab=VSS}
N 1020 520 990 520 {lab=ENB}
C {lab_pin.sym} 990 520 0 0 {name=l73 sig_type=std_logic lab=ENB}
N 1060 520 1100 520 {lab=VSS}
C {lab_pin.sym} 1100 520 2 0 {name=l74 sig_type=std_logic lab=VSS}
T {ramp: two units (MPRT m=4: two 2.5/20 upper copies per unit, as MPDT and MP1T; MPRB m=2) charge C1, which sits on Q2's emitter (the start voltage); MRST shorts C1 while RST is high; MRD (same size, S = D = E2, gate RSTB) takes back the charge MRST lets go when it opens. MPB (10 x 1.7/4, about 20 units' current) gives the buffer its IBIAS} -40 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 780 0 0 {name=MPRT
L=20
W=2.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 750 20 730 {lab=VDD}
C {lab_pin.sym} 20 730 3 0 {name=l75 sig_type=std_logic lab=VDD}
N 20 810 20 830 {lab=XR}
C {lab_pin.sym} 20 830 1 0 {name=l76 sig_type=std_logic lab=XR}
N -20 780 -50 780 {lab=VBP}
C {lab_pin.sym} -50 780 0 0 {name=l77 sig_type=std_logic lab=VBP}
N 20 780 60 780 {lab=VDD}
C {lab_pin.sym} 60 780 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 780 0 0 {name=MPRB
L=1
W=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
N 280 750 280 730 {lab=XR}
C {lab_pin.sym} 280 730 3 0 {name=l79 sig_type=std_logic lab=XR}
N 280 810 280 830 {lab=VC}
C {lab_pin.sym} 280 830 1 0 {name=l80 sig_type=std_logic lab=VC}
N 240 780 210 780 {lab=VBP}
C {lab_pin.sym} 210 780 0 0 {name=l81 sig_type=std_logic lab=VBP}
N 280 780 320 780 {lab=VDD}
C {lab_pin.sym} 320 780 2 0 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 780 0 0 {name=C1 model=cap_mim_m3_1 W=32.5 L=32.5 MF=12 spiceprefix=X}
N 520 750 520 730 {lab=VC}
C {lab_pin.sym} 520 730 3 0 {name=l83 sig_type=std_logic lab=VC}
N 520 810 520 830 {lab=E2}
C {lab_pin.sym} 520 830 1 0 {name=l84 sig_type=std_logic lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 780 780 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
N 800 750 800 730 {lab=E2}
C {lab_pin.sym} 800 730 3 0 {name=l85 sig_type=std_logic lab=E2}
N 800 810 800 830 {lab=VSS}
C {lab_pin.sym} 800 830 1 0 {name=l86 sig_type=std_logic lab=VSS}
N 760 780 730 780 {lab=VSS}
C {lab_pin.sym} 730 780 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 780 0 0 {name=MRST
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1060 750 1060 730 {lab=VC}
C {lab_pin.sym} 1060 730 3 0 {name=l88 sig_type=std_logic lab=VC}
N 1060 810 1060 830 {lab=E2}
C {lab_pin.sym} 1060 830 1 0 {name=l89 sig_type=std_logic lab=E2}
N 1020 780 990 780 {lab=RST}
C {lab_pin.sym} 990 780 0 0 {name=l90 sig_type=std_logic lab=RST}
N 1060 780 1100 780 {lab=VSS}
C {lab_pin.sym} 1100 780 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 780 0 0 {name=MRD
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1320 750 1320 730 {lab=E2}
C {lab_pin.sym} 1320 730 3 0 {name=l92 sig_type=std_logic lab=E2}
N 1320 810 1320 830 {lab=E2}
C {lab_pin.sym} 1320 830 1 0 {name=l93 sig_type=std_logic lab=E2}
N 1280 780 1250 780 {lab=RSTB}
C {lab_pin.sym} 1250 780 0 0 {name=l94 sig_type=std_logic lab=RSTB}
N 1320 780 1360 780 {lab=VSS}
C {lab_pin.sym} 1360 780 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 780 0 0 {name=MPB
L=4
W=1.7
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=10
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1580 750 1580 730 {lab=VDD}
C {lab_pin.sym} 1580 730 3 0 {name=l96 sig_type=std_logic lab=VDD}
N 1580 810 1580 830 {lab=IBA}
C {lab_pin.sym} 1580 830 1 0 {name=l97 sig_type=std_logic lab=IBA}
N 1540 780 1510 780 {lab=VBP}
C {lab_pin.sym} 1510 780 0 0 {name=l98 sig_type=std_logic lab=VBP}
N 1580 780 1620 780 {lab=VDD}
C {lab_pin.sym} 1620 780 2 0 {name=l99 sig_type=std_logic lab=VDD}
T {buffer: rrio_amp as a unity-gain follower of C1's top plate (VC); its own supply pin VDDA} -40 930 0 0 0.3 0.3 {}
C {../../rrio_amp/xschem/rrio_amp.sym} 100 1080 0 0 {name=XAMP}
N 0 1050 -30 1050 {lab=VC}
C {lab_pin.sym} -30 1050 0 0 {name=l100 sig_type=std_logic lab=VC}
N 0 1110 -30 1110 {lab=RAMP}
C {lab_pin.sym} -30 1110 0 0 {name=l101 sig_type=std_logic lab=RAMP}
N 200 1080 240 1080 {lab=RAMP}
C {lab_pin.sym} 240 1080 2 0 {name=l102 sig_type=std_logic lab=RAMP}
N 100 1000 100 980 {lab=VDDA}
C {lab_pin.sym} 100 980 3 0 {name=l103 sig_type=std_logic lab=VDDA}
N 100 1160 100 1180 {lab=VSS}
C {lab_pin.sym} 100 1180 1 0 {name=l104 sig_type=std_logic lab=VSS}
N 0 1000 -30 1000 {lab=EN}
C {lab_pin.sym} -30 1000 0 0 {name=l105 sig_type=std_logic lab=EN}
N 0 1160 -30 1160 {lab=IBA}
C {lab_pin.sym} -30 1160 0 0 {name=l106 sig_type=std_logic lab=IBA}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
N -400 0 -360 0 {lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDDA sim_pinnumber=2}
N -400 40 -360 40 {lab=VDDA}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS sim_pinnumber=3}
N -400 80 -360 80 {lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN sim_pinnumber=4}
N -400 120 -360 120 {lab=EN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RST sim_pinnumber=5}
N -400 160 -360 160 {lab=RST}
C {opin.sym} -400 200 0 0 {name=p6 lab=RAMP sim_pinnumber=6}
N -400 200 -360 200 {lab=RAMP}
