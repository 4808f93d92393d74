v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable: EN low opens IBIAS, pulls every bias line (VBN VBP VCN VCP VABN VABP VCGN) and both output gates to their off rails: OUT high impedance} -40 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MEP
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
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
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MSIB
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 540 -30 540 -50 {lab=IBIAS}
C {lab_pin.sym} 540 -50 3 0 {name=l9 sig_type=std_logic lab=IBIAS}
N 540 30 540 50 {lab=VBN}
C {lab_pin.sym} 540 50 1 0 {name=l10 sig_type=std_logic lab=VBN}
N 500 0 470 0 {lab=EN}
C {lab_pin.sym} 470 0 0 0 {name=l11 sig_type=std_logic lab=EN}
N 540 0 580 0 {lab=VSS}
C {lab_pin.sym} 580 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MPD1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 800 -30 800 -50 {lab=VBN}
C {lab_pin.sym} 800 -50 3 0 {name=l13 sig_type=std_logic lab=VBN}
N 800 30 800 50 {lab=VSS}
C {lab_pin.sym} 800 50 1 0 {name=l14 sig_type=std_logic lab=VSS}
N 760 0 730 0 {lab=ENB}
C {lab_pin.sym} 730 0 0 0 {name=l15 sig_type=std_logic lab=ENB}
N 800 0 840 0 {lab=VSS}
C {lab_pin.sym} 840 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MPD2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1060 -30 1060 -50 {lab=VDD}
C {lab_pin.sym} 1060 -50 3 0 {name=l17 sig_type=std_logic lab=VDD}
N 1060 30 1060 50 {lab=VBP}
C {lab_pin.sym} 1060 50 1 0 {name=l18 sig_type=std_logic lab=VBP}
N 1020 0 990 0 {lab=EN}
C {lab_pin.sym} 990 0 0 0 {name=l19 sig_type=std_logic lab=EN}
N 1060 0 1100 0 {lab=VDD}
C {lab_pin.sym} 1100 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MPD3
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1320 -30 1320 -50 {lab=VDD}
C {lab_pin.sym} 1320 -50 3 0 {name=l21 sig_type=std_logic lab=VDD}
N 1320 30 1320 50 {lab=GP}
C {lab_pin.sym} 1320 50 1 0 {name=l22 sig_type=std_logic lab=GP}
N 1280 0 1250 0 {lab=EN}
C {lab_pin.sym} 1250 0 0 0 {name=l23 sig_type=std_logic lab=EN}
N 1320 0 1360 0 {lab=VDD}
C {lab_pin.sym} 1360 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 0 0 0 {name=MPD4
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1580 -30 1580 -50 {lab=GN}
C {lab_pin.sym} 1580 -50 3 0 {name=l25 sig_type=std_logic lab=GN}
N 1580 30 1580 50 {lab=VSS}
C {lab_pin.sym} 1580 50 1 0 {name=l26 sig_type=std_logic lab=VSS}
N 1540 0 1510 0 {lab=ENB}
C {lab_pin.sym} 1510 0 0 0 {name=l27 sig_type=std_logic lab=ENB}
N 1580 0 1620 0 {lab=VSS}
C {lab_pin.sym} 1620 0 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 0 0 0 {name=MPD5
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1840 -30 1840 -50 {lab=VCGN}
C {lab_pin.sym} 1840 -50 3 0 {name=l29 sig_type=std_logic lab=VCGN}
N 1840 30 1840 50 {lab=VSS}
C {lab_pin.sym} 1840 50 1 0 {name=l30 sig_type=std_logic lab=VSS}
N 1800 0 1770 0 {lab=ENB}
C {lab_pin.sym} 1770 0 0 0 {name=l31 sig_type=std_logic lab=ENB}
N 1840 0 1880 0 {lab=VSS}
C {lab_pin.sym} 1880 0 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 0 0 0 {name=MPD6
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2100 -30 2100 -50 {lab=VABN}
C {lab_pin.sym} 2100 -50 3 0 {name=l33 sig_type=std_logic lab=VABN}
N 2100 30 2100 50 {lab=VSS}
C {lab_pin.sym} 2100 50 1 0 {name=l34 sig_type=std_logic lab=VSS}
N 2060 0 2030 0 {lab=ENB}
C {lab_pin.sym} 2030 0 0 0 {name=l35 sig_type=std_logic lab=ENB}
N 2100 0 2140 0 {lab=VSS}
C {lab_pin.sym} 2140 0 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 0 0 0 {name=MPD7
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2360 -30 2360 -50 {lab=VDD}
C {lab_pin.sym} 2360 -50 3 0 {name=l37 sig_type=std_logic lab=VDD}
N 2360 30 2360 50 {lab=VABP}
C {lab_pin.sym} 2360 50 1 0 {name=l38 sig_type=std_logic lab=VABP}
N 2320 0 2290 0 {lab=EN}
C {lab_pin.sym} 2290 0 0 0 {name=l39 sig_type=std_logic lab=EN}
N 2360 0 2400 0 {lab=VDD}
C {lab_pin.sym} 2400 0 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 0 0 0 {name=MPD8
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2620 -30 2620 -50 {lab=VCN}
C {lab_pin.sym} 2620 -50 3 0 {name=l41 sig_type=std_logic lab=VCN}
N 2620 30 2620 50 {lab=VSS}
C {lab_pin.sym} 2620 50 1 0 {name=l42 sig_type=std_logic lab=VSS}
N 2580 0 2550 0 {lab=ENB}
C {lab_pin.sym} 2550 0 0 0 {name=l43 sig_type=std_logic lab=ENB}
N 2620 0 2660 0 {lab=VSS}
C {lab_pin.sym} 2660 0 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 0 0 0 {name=MPD9
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2880 -30 2880 -50 {lab=VDD}
C {lab_pin.sym} 2880 -50 3 0 {name=l45 sig_type=std_logic lab=VDD}
N 2880 30 2880 50 {lab=VCP}
C {lab_pin.sym} 2880 50 1 0 {name=l46 sig_type=std_logic lab=VCP}
N 2840 0 2810 0 {lab=EN}
C {lab_pin.sym} 2810 0 0 0 {name=l47 sig_type=std_logic lab=EN}
N 2880 0 2920 0 {lab=VDD}
C {lab_pin.sym} 2920 0 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {bias: IBIAS -> VBN (nfet gate line), VBP (pfet gate line), cascode gates VCN/VCP} -40 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 230 0 0 {name=MBN
L=20
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 200 20 180 {lab=VBN}
C {lab_pin.sym} 20 180 3 0 {name=l49 sig_type=std_logic lab=VBN}
N 20 260 20 280 {lab=VSS}
C {lab_pin.sym} 20 280 1 0 {name=l50 sig_type=std_logic lab=VSS}
N -20 230 -50 230 {lab=VBN}
C {lab_pin.sym} -50 230 0 0 {name=l51 sig_type=std_logic lab=VBN}
N 20 230 60 230 {lab=VSS}
C {lab_pin.sym} 60 230 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 230 0 0 {name=MBN2
L=20
W=14
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 280 200 280 180 {lab=VBP}
C {lab_pin.sym} 280 180 3 0 {name=l53 sig_type=std_logic lab=VBP}
N 280 260 280 280 {lab=VSS}
C {lab_pin.sym} 280 280 1 0 {name=l54 sig_type=std_logic lab=VSS}
N 240 230 210 230 {lab=VBN}
C {lab_pin.sym} 210 230 0 0 {name=l55 sig_type=std_logic lab=VBN}
N 280 230 320 230 {lab=VSS}
C {lab_pin.sym} 320 230 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 230 0 0 {name=MBP
L=15
W=43.76
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 540 200 540 180 {lab=VDD}
C {lab_pin.sym} 540 180 3 0 {name=l57 sig_type=std_logic lab=VDD}
N 540 260 540 280 {lab=VBP}
C {lab_pin.sym} 540 280 1 0 {name=l58 sig_type=std_logic lab=VBP}
N 500 230 470 230 {lab=VBP}
C {lab_pin.sym} 470 230 0 0 {name=l59 sig_type=std_logic lab=VBP}
N 540 230 580 230 {lab=VDD}
C {lab_pin.sym} 580 230 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 230 0 0 {name=MCN1
L=15
W=7.81
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 800 200 800 180 {lab=VDD}
C {lab_pin.sym} 800 180 3 0 {name=l61 sig_type=std_logic lab=VDD}
N 800 260 800 280 {lab=VCN}
C {lab_pin.sym} 800 280 1 0 {name=l62 sig_type=std_logic lab=VCN}
N 760 230 730 230 {lab=VBP}
C {lab_pin.sym} 730 230 0 0 {name=l63 sig_type=std_logic lab=VBP}
N 800 230 840 230 {lab=VDD}
C {lab_pin.sym} 840 230 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 230 0 0 {name=MCN
L=9
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1060 200 1060 180 {lab=VCN}
C {lab_pin.sym} 1060 180 3 0 {name=l65 sig_type=std_logic lab=VCN}
N 1060 260 1060 280 {lab=VSS}
C {lab_pin.sym} 1060 280 1 0 {name=l66 sig_type=std_logic lab=VSS}
N 1020 230 990 230 {lab=VCN}
C {lab_pin.sym} 990 230 0 0 {name=l67 sig_type=std_logic lab=VCN}
N 1060 230 1100 230 {lab=VSS}
C {lab_pin.sym} 1100 230 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 230 0 0 {name=MCP1
L=20
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1320 200 1320 180 {lab=VCP}
C {lab_pin.sym} 1320 180 3 0 {name=l69 sig_type=std_logic lab=VCP}
N 1320 260 1320 280 {lab=VSS}
C {lab_pin.sym} 1320 280 1 0 {name=l70 sig_type=std_logic lab=VSS}
N 1280 230 1250 230 {lab=VBN}
C {lab_pin.sym} 1250 230 0 0 {name=l71 sig_type=std_logic lab=VBN}
N 1320 230 1360 230 {lab=VSS}
C {lab_pin.sym} 1360 230 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 230 0 0 {name=MCP
L=5
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1580 200 1580 180 {lab=VDD}
C {lab_pin.sym} 1580 180 3 0 {name=l73 sig_type=std_logic lab=VDD}
N 1580 260 1580 280 {lab=VCP}
C {lab_pin.sym} 1580 280 1 0 {name=l74 sig_type=std_logic lab=VCP}
N 1540 230 1510 230 {lab=VCP}
C {lab_pin.sym} 1510 230 0 0 {name=l75 sig_type=std_logic lab=VCP}
N 1580 230 1620 230 {lab=VDD}
C {lab_pin.sym} 1620 230 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {class-AB bias M17-M22: translinear loops set the output quiescent current} -40 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 460 0 0 {name=M21
L=15
W=13.49
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 430 20 410 {lab=VDD}
C {lab_pin.sym} 20 410 3 0 {name=l77 sig_type=std_logic lab=VDD}
N 20 490 20 510 {lab=VABN}
C {lab_pin.sym} 20 510 1 0 {name=l78 sig_type=std_logic lab=VABN}
N -20 460 -50 460 {lab=VBP}
C {lab_pin.sym} -50 460 0 0 {name=l79 sig_type=std_logic lab=VBP}
N 20 460 60 460 {lab=VDD}
C {lab_pin.sym} 60 460 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 460 0 0 {name=M19
L=1
W=3.47
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 280 430 280 410 {lab=VABN}
C {lab_pin.sym} 280 410 3 0 {name=l81 sig_type=std_logic lab=VABN}
N 280 490 280 510 {lab=NAB1}
C {lab_pin.sym} 280 510 1 0 {name=l82 sig_type=std_logic lab=NAB1}
N 240 460 210 460 {lab=VABN}
C {lab_pin.sym} 210 460 0 0 {name=l83 sig_type=std_logic lab=VABN}
N 280 460 320 460 {lab=VSS}
C {lab_pin.sym} 320 460 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 460 0 0 {name=M20
L=0.5
W=2.82
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 540 430 540 410 {lab=NAB1}
C {lab_pin.sym} 540 410 3 0 {name=l85 sig_type=std_logic lab=NAB1}
N 540 490 540 510 {lab=NAB1S}
C {lab_pin.sym} 540 510 1 0 {name=l86 sig_type=std_logic lab=NAB1S}
N 500 460 470 460 {lab=NAB1}
C {lab_pin.sym} 470 460 0 0 {name=l87 sig_type=std_logic lab=NAB1}
N 540 460 580 460 {lab=VSS}
C {lab_pin.sym} 580 460 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 460 0 0 {name=M22
L=20
W=4.32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 800 430 800 410 {lab=VABP}
C {lab_pin.sym} 800 410 3 0 {name=l89 sig_type=std_logic lab=VABP}
N 800 490 800 510 {lab=VSS}
C {lab_pin.sym} 800 510 1 0 {name=l90 sig_type=std_logic lab=VSS}
N 760 460 730 460 {lab=VBN}
C {lab_pin.sym} 730 460 0 0 {name=l91 sig_type=std_logic lab=VBN}
N 800 460 840 460 {lab=VSS}
C {lab_pin.sym} 840 460 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 460 0 0 {name=M17
L=1
W=9.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1060 430 1060 410 {lab=PAB1}
C {lab_pin.sym} 1060 410 3 0 {name=l93 sig_type=std_logic lab=PAB1}
N 1060 490 1060 510 {lab=VABP}
C {lab_pin.sym} 1060 510 1 0 {name=l94 sig_type=std_logic lab=VABP}
N 1020 460 990 460 {lab=VABP}
C {lab_pin.sym} 990 460 0 0 {name=l95 sig_type=std_logic lab=VABP}
N 1060 460 1100 460 {lab=PAB1}
C {lab_pin.sym} 1100 460 2 0 {name=l96 sig_type=std_logic lab=PAB1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 460 0 0 {name=M18
L=0.5
W=4.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1320 430 1320 410 {lab=VDD}
C {lab_pin.sym} 1320 410 3 0 {name=l97 sig_type=std_logic lab=VDD}
N 1320 490 1320 510 {lab=PAB1S}
C {lab_pin.sym} 1320 510 1 0 {name=l98 sig_type=std_logic lab=PAB1S}
N 1280 460 1250 460 {lab=PAB1}
C {lab_pin.sym} 1250 460 0 0 {name=l99 sig_type=std_logic lab=PAB1}
N 1320 460 1360 460 {lab=VDD}
C {lab_pin.sym} 1360 460 2 0 {name=l100 sig_type=std_logic lab=VDD}
T {common-gate bias: replicas of M26/M25 (half width) set their series current; MRG (triode nfet, gate VCGN) sets VCGP, low when cold, high when hot} -40 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 690 0 0 {name=MG1
L=15
W=37.59
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 660 20 640 {lab=VDD}
C {lab_pin.sym} 20 640 3 0 {name=l101 sig_type=std_logic lab=VDD}
N 20 720 20 740 {lab=VCGN}
C {lab_pin.sym} 20 740 1 0 {name=l102 sig_type=std_logic lab=VCGN}
N -20 690 -50 690 {lab=VBP}
C {lab_pin.sym} -50 690 0 0 {name=l103 sig_type=std_logic lab=VBP}
N 20 690 60 690 {lab=VDD}
C {lab_pin.sym} 60 690 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 690 0 0 {name=MG2
L=1
W=20.86
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 280 660 280 640 {lab=VCGN}
C {lab_pin.sym} 280 640 3 0 {name=l105 sig_type=std_logic lab=VCGN}
N 280 720 280 740 {lab=CGR}
C {lab_pin.sym} 280 740 1 0 {name=l106 sig_type=std_logic lab=CGR}
N 240 690 210 690 {lab=VCGN}
C {lab_pin.sym} 210 690 0 0 {name=l107 sig_type=std_logic lab=VCGN}
N 280 690 320 690 {lab=VSS}
C {lab_pin.sym} 320 690 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 690 0 0 {name=MG3
L=1
W=39.2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 540 660 540 640 {lab=CGR}
C {lab_pin.sym} 540 640 3 0 {name=l109 sig_type=std_logic lab=CGR}
N 540 720 540 740 {lab=VCGP}
C {lab_pin.sym} 540 740 1 0 {name=l110 sig_type=std_logic lab=VCGP}
N 500 690 470 690 {lab=VCGP}
C {lab_pin.sym} 470 690 0 0 {name=l111 sig_type=std_logic lab=VCGP}
N 540 690 580 690 {lab=CGR}
C {lab_pin.sym} 580 690 2 0 {name=l112 sig_type=std_logic lab=CGR}
T {complementary input pairs M1/M2 (tail M27) and M3/M4 (tail M28)} -40 830 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 920 0 0 {name=M27
L=20
W=21.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 890 20 870 {lab=TN}
C {lab_pin.sym} 20 870 3 0 {name=l113 sig_type=std_logic lab=TN}
N 20 950 20 970 {lab=VSS}
C {lab_pin.sym} 20 970 1 0 {name=l114 sig_type=std_logic lab=VSS}
N -20 920 -50 920 {lab=VBN}
C {lab_pin.sym} -50 920 0 0 {name=l115 sig_type=std_logic lab=VBN}
N 20 920 60 920 {lab=VSS}
C {lab_pin.sym} 60 920 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 920 0 0 {name=M1
L=2
W=100
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 280 890 280 870 {lab=FPL}
C {lab_pin.sym} 280 870 3 0 {name=l117 sig_type=std_logic lab=FPL}
N 280 950 280 970 {lab=TN}
C {lab_pin.sym} 280 970 1 0 {name=l118 sig_type=std_logic lab=TN}
N 240 920 210 920 {lab=INN}
C {lab_pin.sym} 210 920 0 0 {name=l119 sig_type=std_logic lab=INN}
N 280 920 320 920 {lab=VSS}
C {lab_pin.sym} 320 920 2 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 920 0 0 {name=M2
L=2
W=100
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 540 890 540 870 {lab=FPR}
C {lab_pin.sym} 540 870 3 0 {name=l121 sig_type=std_logic lab=FPR}
N 540 950 540 970 {lab=TN}
C {lab_pin.sym} 540 970 1 0 {name=l122 sig_type=std_logic lab=TN}
N 500 920 470 920 {lab=INP}
C {lab_pin.sym} 470 920 0 0 {name=l123 sig_type=std_logic lab=INP}
N 540 920 580 920 {lab=VSS}
C {lab_pin.sym} 580 920 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 920 0 0 {name=M28
L=15
W=72
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 800 890 800 870 {lab=VDD}
C {lab_pin.sym} 800 870 3 0 {name=l125 sig_type=std_logic lab=VDD}
N 800 950 800 970 {lab=TP}
C {lab_pin.sym} 800 970 1 0 {name=l126 sig_type=std_logic lab=TP}
N 760 920 730 920 {lab=VBP}
C {lab_pin.sym} 730 920 0 0 {name=l127 sig_type=std_logic lab=VBP}
N 800 920 840 920 {lab=VDD}
C {lab_pin.sym} 840 920 2 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 920 0 0 {name=M3
L=2
W=200
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1060 890 1060 870 {lab=TP}
C {lab_pin.sym} 1060 870 3 0 {name=l129 sig_type=std_logic lab=TP}
N 1060 950 1060 970 {lab=FNL}
C {lab_pin.sym} 1060 970 1 0 {name=l130 sig_type=std_logic lab=FNL}
N 1020 920 990 920 {lab=INN}
C {lab_pin.sym} 990 920 0 0 {name=l131 sig_type=std_logic lab=INN}
N 1060 920 1100 920 {lab=VDD}
C {lab_pin.sym} 1100 920 2 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 920 0 0 {name=M4
L=2
W=200
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1320 890 1320 870 {lab=TP}
C {lab_pin.sym} 1320 870 3 0 {name=l133 sig_type=std_logic lab=TP}
N 1320 950 1320 970 {lab=FNR}
C {lab_pin.sym} 1320 970 1 0 {name=l134 sig_type=std_logic lab=FNR}
N 1280 920 1250 920 {lab=INP}
C {lab_pin.sym} 1250 920 0 0 {name=l135 sig_type=std_logic lab=INP}
N 1320 920 1360 920 {lab=VDD}
C {lab_pin.sym} 1360 920 2 0 {name=l136 sig_type=std_logic lab=VDD}
T {summing stage: folded cascode M5-M12, floating current source M13/M14} -40 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1150 0 0 {name=M5
L=10.9
W=101.92
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 1120 20 1100 {lab=VDD}
C {lab_pin.sym} 20 1100 3 0 {name=l137 sig_type=std_logic lab=VDD}
N 20 1180 20 1200 {lab=FPL}
C {lab_pin.sym} 20 1200 1 0 {name=l138 sig_type=std_logic lab=FPL}
N -20 1150 -50 1150 {lab=VBP}
C {lab_pin.sym} -50 1150 0 0 {name=l139 sig_type=std_logic lab=VBP}
N 20 1150 60 1150 {lab=VDD}
C {lab_pin.sym} 60 1150 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1150 0 0 {name=M6
L=10.9
W=101.92
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 280 1120 280 1100 {lab=VDD}
C {lab_pin.sym} 280 1100 3 0 {name=l141 sig_type=std_logic lab=VDD}
N 280 1180 280 1200 {lab=FPR}
C {lab_pin.sym} 280 1200 1 0 {name=l142 sig_type=std_logic lab=FPR}
N 240 1150 210 1150 {lab=VBP}
C {lab_pin.sym} 210 1150 0 0 {name=l143 sig_type=std_logic lab=VBP}
N 280 1150 320 1150 {lab=VDD}
C {lab_pin.sym} 320 1150 2 0 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1150 0 0 {name=M7
L=1
W=48
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 540 1120 540 1100 {lab=FPL}
C {lab_pin.sym} 540 1100 3 0 {name=l145 sig_type=std_logic lab=FPL}
N 540 1180 540 1200 {lab=L1}
C {lab_pin.sym} 540 1200 1 0 {name=l146 sig_type=std_logic lab=L1}
N 500 1150 470 1150 {lab=VCP}
C {lab_pin.sym} 470 1150 0 0 {name=l147 sig_type=std_logic lab=VCP}
N 540 1150 580 1150 {lab=VDD}
C {lab_pin.sym} 580 1150 2 0 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1150 0 0 {name=M8
L=1
W=48
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 800 1120 800 1100 {lab=FPR}
C {lab_pin.sym} 800 1100 3 0 {name=l149 sig_type=std_logic lab=FPR}
N 800 1180 800 1200 {lab=GP}
C {lab_pin.sym} 800 1200 1 0 {name=l150 sig_type=std_logic lab=GP}
N 760 1150 730 1150 {lab=VCP}
C {lab_pin.sym} 730 1150 0 0 {name=l151 sig_type=std_logic lab=VCP}
N 800 1150 840 1150 {lab=VDD}
C {lab_pin.sym} 840 1150 2 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1150 0 0 {name=M9
L=8.75
W=19.44
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1060 1120 1060 1100 {lab=FNL}
C {lab_pin.sym} 1060 1100 3 0 {name=l153 sig_type=std_logic lab=FNL}
N 1060 1180 1060 1200 {lab=VSS}
C {lab_pin.sym} 1060 1200 1 0 {name=l154 sig_type=std_logic lab=VSS}
N 1020 1150 990 1150 {lab=L2}
C {lab_pin.sym} 990 1150 0 0 {name=l155 sig_type=std_logic lab=L2}
N 1060 1150 1100 1150 {lab=VSS}
C {lab_pin.sym} 1100 1150 2 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1150 0 0 {name=M10
L=8.75
W=19.44
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1320 1120 1320 1100 {lab=FNR}
C {lab_pin.sym} 1320 1100 3 0 {name=l157 sig_type=std_logic lab=FNR}
N 1320 1180 1320 1200 {lab=VSS}
C {lab_pin.sym} 1320 1200 1 0 {name=l158 sig_type=std_logic lab=VSS}
N 1280 1150 1250 1150 {lab=L2}
C {lab_pin.sym} 1250 1150 0 0 {name=l159 sig_type=std_logic lab=L2}
N 1320 1150 1360 1150 {lab=VSS}
C {lab_pin.sym} 1360 1150 2 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1150 0 0 {name=M11
L=1
W=72
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1580 1120 1580 1100 {lab=L2}
C {lab_pin.sym} 1580 1100 3 0 {name=l161 sig_type=std_logic lab=L2}
N 1580 1180 1580 1200 {lab=FNL}
C {lab_pin.sym} 1580 1200 1 0 {name=l162 sig_type=std_logic lab=FNL}
N 1540 1150 1510 1150 {lab=VCN}
C {lab_pin.sym} 1510 1150 0 0 {name=l163 sig_type=std_logic lab=VCN}
N 1580 1150 1620 1150 {lab=VSS}
C {lab_pin.sym} 1620 1150 2 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 1150 0 0 {name=M12
L=1
W=72
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1840 1120 1840 1100 {lab=GN}
C {lab_pin.sym} 1840 1100 3 0 {name=l165 sig_type=std_logic lab=GN}
N 1840 1180 1840 1200 {lab=FNR}
C {lab_pin.sym} 1840 1200 1 0 {name=l166 sig_type=std_logic lab=FNR}
N 1800 1150 1770 1150 {lab=VCN}
C {lab_pin.sym} 1770 1150 0 0 {name=l167 sig_type=std_logic lab=VCN}
N 1840 1150 1880 1150 {lab=VSS}
C {lab_pin.sym} 1880 1150 2 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 1150 0 0 {name=M13
L=1
W=56.64
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2100 1120 2100 1100 {lab=L1}
C {lab_pin.sym} 2100 1100 3 0 {name=l169 sig_type=std_logic lab=L1}
N 2100 1180 2100 1200 {lab=L2}
C {lab_pin.sym} 2100 1200 1 0 {name=l170 sig_type=std_logic lab=L2}
N 2060 1150 2030 1150 {lab=VABP}
C {lab_pin.sym} 2030 1150 0 0 {name=l171 sig_type=std_logic lab=VABP}
N 2100 1150 2140 1150 {lab=VDD}
C {lab_pin.sym} 2140 1150 2 0 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 1150 0 0 {name=M14
L=1
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2360 1120 2360 1100 {lab=L1}
C {lab_pin.sym} 2360 1100 3 0 {name=l173 sig_type=std_logic lab=L1}
N 2360 1180 2360 1200 {lab=L2}
C {lab_pin.sym} 2360 1200 1 0 {name=l174 sig_type=std_logic lab=L2}
N 2320 1150 2290 1150 {lab=VABN}
C {lab_pin.sym} 2290 1150 0 0 {name=l175 sig_type=std_logic lab=VABN}
N 2360 1150 2400 1150 {lab=VSS}
C {lab_pin.sym} 2400 1150 2 0 {name=l176 sig_type=std_logic lab=VSS}
T {class-AB control M15/M16, common-gate compensation M25/M26 with ONE Cc, output M23/M24} -40 1290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1380 0 0 {name=M15
L=1
W=8.32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 1350 20 1330 {lab=GP}
C {lab_pin.sym} 20 1330 3 0 {name=l177 sig_type=std_logic lab=GP}
N 20 1410 20 1430 {lab=GN}
C {lab_pin.sym} 20 1430 1 0 {name=l178 sig_type=std_logic lab=GN}
N -20 1380 -50 1380 {lab=VABP}
C {lab_pin.sym} -50 1380 0 0 {name=l179 sig_type=std_logic lab=VABP}
N 20 1380 60 1380 {lab=GP}
C {lab_pin.sym} 60 1380 2 0 {name=l180 sig_type=std_logic lab=GP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1380 0 0 {name=M16
L=1
W=4.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 280 1350 280 1330 {lab=GP}
C {lab_pin.sym} 280 1330 3 0 {name=l181 sig_type=std_logic lab=GP}
N 280 1410 280 1430 {lab=GN}
C {lab_pin.sym} 280 1430 1 0 {name=l182 sig_type=std_logic lab=GN}
N 240 1380 210 1380 {lab=VABN}
C {lab_pin.sym} 210 1380 0 0 {name=l183 sig_type=std_logic lab=VABN}
N 280 1380 320 1380 {lab=VSS}
C {lab_pin.sym} 320 1380 2 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1380 0 0 {name=M26
L=1
W=41.72
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 540 1350 540 1330 {lab=GP}
C {lab_pin.sym} 540 1330 3 0 {name=l185 sig_type=std_logic lab=GP}
N 540 1410 540 1430 {lab=CX}
C {lab_pin.sym} 540 1430 1 0 {name=l186 sig_type=std_logic lab=CX}
N 500 1380 470 1380 {lab=VCGN}
C {lab_pin.sym} 470 1380 0 0 {name=l187 sig_type=std_logic lab=VCGN}
N 540 1380 580 1380 {lab=VSS}
C {lab_pin.sym} 580 1380 2 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1380 0 0 {name=M25
L=1
W=78.4
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 800 1350 800 1330 {lab=CX}
C {lab_pin.sym} 800 1330 3 0 {name=l189 sig_type=std_logic lab=CX}
N 800 1410 800 1430 {lab=GN}
C {lab_pin.sym} 800 1430 1 0 {name=l190 sig_type=std_logic lab=GN}
N 760 1380 730 1380 {lab=VCGP}
C {lab_pin.sym} 730 1380 0 0 {name=l191 sig_type=std_logic lab=VCGP}
N 800 1380 840 1380 {lab=CX}
C {lab_pin.sym} 840 1380 2 0 {name=l192 sig_type=std_logic lab=CX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1380 0 0 {name=M23
L=0.5
W=44.08
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1060 1350 1060 1330 {lab=VDD}
C {lab_pin.sym} 1060 1330 3 0 {name=l193 sig_type=std_logic lab=VDD}
N 1060 1410 1060 1430 {lab=OUT}
C {lab_pin.sym} 1060 1430 1 0 {name=l194 sig_type=std_logic lab=OUT}
N 1020 1380 990 1380 {lab=GP}
C {lab_pin.sym} 990 1380 0 0 {name=l195 sig_type=std_logic lab=GP}
N 1060 1380 1100 1380 {lab=VDD}
C {lab_pin.sym} 1100 1380 2 0 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1380 0 0 {name=M24
L=0.5
W=13.2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1320 1350 1320 1330 {lab=OUT}
C {lab_pin.sym} 1320 1330 3 0 {name=l197 sig_type=std_logic lab=OUT}
N 1320 1410 1320 1430 {lab=VSS}
C {lab_pin.sym} 1320 1430 1 0 {name=l198 sig_type=std_logic lab=VSS}
N 1280 1380 1250 1380 {lab=GN}
C {lab_pin.sym} 1250 1380 0 0 {name=l199 sig_type=std_logic lab=GN}
N 1320 1380 1360 1380 {lab=VSS}
C {lab_pin.sym} 1360 1380 2 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1380 0 0 {name=CC model=cap_mim_m3_1 W=35.87 L=27 MF=1 spiceprefix=X}
N 1900 1350 1900 1330 {lab=OUT}
C {lab_pin.sym} 1900 1330 3 0 {name=l201 sig_type=std_logic lab=OUT}
N 1900 1410 1900 1430 {lab=CX}
C {lab_pin.sym} 1900 1430 1 0 {name=l202 sig_type=std_logic lab=CX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 690 0 0 {name=MRG
L=1.55
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1900 660 1900 640 {lab=VCGP}
C {lab_pin.sym} 1900 640 3 0 {name=l203 sig_type=std_logic lab=VCGP}
N 1900 720 1900 740 {lab=VSS}
C {lab_pin.sym} 1900 740 1 0 {name=l204 sig_type=std_logic lab=VSS}
N 1860 690 1830 690 {lab=VCGN}
C {lab_pin.sym} 1830 690 0 0 {name=l205 sig_type=std_logic lab=VCGN}
N 1900 690 1940 690 {lab=VSS}
C {lab_pin.sym} 1940 690 2 0 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1660 0 0 {name=MDCN
L=10
W=6.51
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 1630 20 1610 {lab=VSS}
C {lab_pin.sym} 20 1610 3 0 {name=l206 sig_type=std_logic lab=VSS}
N 20 1690 20 1710 {lab=VSS}
C {lab_pin.sym} 20 1710 1 0 {name=l207 sig_type=std_logic lab=VSS}
N -20 1660 -50 1660 {lab=VCGN}
C {lab_pin.sym} -50 1660 0 0 {name=l208 sig_type=std_logic lab=VCGN}
N 20 1660 60 1660 {lab=VSS}
C {lab_pin.sym} 60 1660 2 0 {name=l209 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1660 0 0 {name=MDCP
L=10
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 280 1630 280 1610 {lab=VDD}
C {lab_pin.sym} 280 1610 3 0 {name=l210 sig_type=std_logic lab=VDD}
N 280 1690 280 1710 {lab=VDD}
C {lab_pin.sym} 280 1710 1 0 {name=l211 sig_type=std_logic lab=VDD}
N 240 1660 210 1660 {lab=VCGP}
C {lab_pin.sym} 210 1660 0 0 {name=l212 sig_type=std_logic lab=VCGP}
N 280 1660 320 1660 {lab=VDD}
C {lab_pin.sym} 320 1660 2 0 {name=l213 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
N -400 0 -360 0 {lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
N -400 40 -360 40 {lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP sim_pinnumber=3}
N -400 80 -360 80 {lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN sim_pinnumber=4}
N -400 120 -360 120 {lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT sim_pinnumber=5}
N -400 160 -360 160 {lab=OUT}
C {ipin.sym} -400 200 0 0 {name=p6 lab=EN sim_pinnumber=6}
N -400 200 -360 200 {lab=EN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IBIAS sim_pinnumber=7}
N -400 240 -360 240 {lab=IBIAS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 3100 0 0 {name=M18B
L=0.5
W=4.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1320 3070 1320 3050 {lab=PAB1S}
C {lab_pin.sym} 1320 3050 3 0 {name=lM18b1 sig_type=std_logic lab=PAB1S}
N 1320 3130 1320 3150 {lab=PAB1}
C {lab_pin.sym} 1320 3150 1 0 {name=lM18b2 sig_type=std_logic lab=PAB1}
N 1280 3100 1250 3100 {lab=PAB1}
C {lab_pin.sym} 1250 3100 0 0 {name=lM18b3 sig_type=std_logic lab=PAB1}
N 1320 3100 1360 3100 {lab=VDD}
C {lab_pin.sym} 1360 3100 2 0 {name=lM18b4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3100 0 0 {name=M20B
L=0.5
W=2.82
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 540 3070 540 3050 {lab=NAB1S}
C {lab_pin.sym} 540 3050 3 0 {name=lM20b1 sig_type=std_logic lab=NAB1S}
N 540 3130 540 3150 {lab=VSS}
C {lab_pin.sym} 540 3150 1 0 {name=lM20b2 sig_type=std_logic lab=VSS}
N 500 3100 470 3100 {lab=NAB1}
C {lab_pin.sym} 470 3100 0 0 {name=lM20b3 sig_type=std_logic lab=NAB1}
N 540 3100 580 3100 {lab=VSS}
C {lab_pin.sym} 580 3100 2 0 {name=lM20b4 sig_type=std_logic lab=VSS}
