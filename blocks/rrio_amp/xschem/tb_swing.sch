v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_swing: output swing of the buffer at the rated load, bounded by the open-loop gain} -200 -500 0 0 0.4 0.4 {}
C {vsource.sym} 0 0 0 0 {name=VDD value="\{vdd\}"}
N 0 -30 0 -50 {lab=VDDS}
C {lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=VDDS}
N 0 30 0 50 {lab=GND}
C {gnd.sym} 0 50 0 0 {name=l2 lab=GND}
C {ammeter.sym} 200 0 0 0 {name=VDDM savecurrent=true spice_ignore=0}
N 200 -30 200 -50 {lab=VDDS}
C {lab_pin.sym} 200 -50 0 0 {name=l3 sig_type=std_logic lab=VDDS}
N 200 30 200 50 {lab=VDD}
C {lab_pin.sym} 200 50 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {vsource.sym} 400 0 0 0 {name=VEN value="\{vdd\}"}
N 400 -30 400 -50 {lab=EN}
C {lab_pin.sym} 400 -50 0 0 {name=l5 sig_type=std_logic lab=EN}
N 400 30 400 50 {lab=GND}
C {gnd.sym} 400 50 0 0 {name=l6 lab=GND}
C {vsource.sym} 600 0 0 0 {name=VIBS value="\{vdd\}"}
N 600 -30 600 -50 {lab=VIB}
C {lab_pin.sym} 600 -50 0 0 {name=l7 sig_type=std_logic lab=VIB}
N 600 30 600 50 {lab=GND}
C {gnd.sym} 600 50 0 0 {name=l8 lab=GND}
C {isource.sym} 800 0 0 0 {name=IB value="\{ibias\}"}
N 800 -30 800 -50 {lab=VIB}
C {lab_pin.sym} 800 -50 0 0 {name=l9 sig_type=std_logic lab=VIB}
N 800 30 800 50 {lab=IBP}
C {lab_pin.sym} 800 50 0 0 {name=l10 sig_type=std_logic lab=IBP}
C {diode.sym} 1000 0 0 0 {name=DCL model=dclamp area="1 off"}
N 1000 -30 1000 -50 {lab=IBP}
C {lab_pin.sym} 1000 -50 0 0 {name=l11 sig_type=std_logic lab=IBP}
N 1000 30 1000 50 {lab=VIB}
C {lab_pin.sym} 1000 50 0 0 {name=l12 sig_type=std_logic lab=VIB}
C {ammeter.sym} 1200 0 0 0 {name=VIBM savecurrent=true spice_ignore=0}
N 1200 -30 1200 -50 {lab=IBP}
C {lab_pin.sym} 1200 -50 0 0 {name=l13 sig_type=std_logic lab=IBP}
N 1200 30 1200 50 {lab=IB}
C {lab_pin.sym} 1200 50 0 0 {name=l14 sig_type=std_logic lab=IB}
C {vsource.sym} 1400 0 0 0 {name=VIN value="\{vcm\}"}
N 1400 -30 1400 -50 {lab=INP}
C {lab_pin.sym} 1400 -50 0 0 {name=l15 sig_type=std_logic lab=INP}
N 1400 30 1400 50 {lab=GND}
C {gnd.sym} 1400 50 0 0 {name=l16 lab=GND}
C {dut_amp.sym} 1600 0 0 0 {name=XDUT}
N 1600 -80 1600 -100 {lab=VDD}
C {lab_pin.sym} 1600 -100 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 1600 80 1600 100 {lab=GND}
C {gnd.sym} 1600 100 0 0 {name=l18 lab=GND}
N 1500 -30 1470 -30 {lab=INP}
C {lab_pin.sym} 1470 -30 0 0 {name=l19 sig_type=std_logic lab=INP}
N 1500 30 1470 30 {lab=INN}
C {lab_pin.sym} 1470 30 0 0 {name=l20 sig_type=std_logic lab=INN}
N 1700 0 1730 0 {lab=OUT}
C {lab_pin.sym} 1730 0 2 0 {name=l21 sig_type=std_logic lab=OUT}
N 1500 -80 1470 -80 {lab=EN}
C {lab_pin.sym} 1470 -80 0 0 {name=l22 sig_type=std_logic lab=EN}
N 1500 80 1470 80 {lab=IB}
C {lab_pin.sym} 1470 80 0 0 {name=l23 sig_type=std_logic lab=IB}
C {capa.sym} 2000 0 0 0 {name=CL value="\{cl\}" m=1}
N 2000 -30 2000 -50 {lab=OUT}
C {lab_pin.sym} 2000 -50 0 0 {name=l24 sig_type=std_logic lab=OUT}
N 2000 30 2000 50 {lab=GND}
C {gnd.sym} 2000 50 0 0 {name=l25 lab=GND}
C {res.sym} 2200 0 0 0 {name=RL value="\{rl\}" m=1}
N 2200 -30 2200 -50 {lab=OUT}
C {lab_pin.sym} 2200 -50 0 0 {name=l26 sig_type=std_logic lab=OUT}
N 2200 30 2200 50 {lab=VMID}
C {lab_pin.sym} 2200 50 0 0 {name=l27 sig_type=std_logic lab=VMID}
C {vsource.sym} 2400 0 0 0 {name=VMID value="\{vdd/2\}"}
N 2400 -30 2400 -50 {lab=VMID}
C {lab_pin.sym} 2400 -50 0 0 {name=l28 sig_type=std_logic lab=VMID}
N 2400 30 2400 50 {lab=GND}
C {gnd.sym} 2400 50 0 0 {name=l29 lab=GND}
C {vsource.sym} 2600 0 0 0 {name=VPRB value="dc 0 ac 0"}
N 2600 -30 2600 -50 {lab=INN}
C {lab_pin.sym} 2600 -50 0 0 {name=l30 sig_type=std_logic lab=INN}
N 2600 30 2600 50 {lab=OUT}
C {lab_pin.sym} 2600 50 0 0 {name=l31 sig_type=std_logic lab=OUT}
C {isource.sym} 2800 0 0 0 {name=IPRB value="dc 0 ac 0"}
N 2800 -30 2800 -50 {lab=GND}
C {gnd.sym} 2800 -50 0 0 {name=l32 lab=GND}
N 2800 30 2800 50 {lab=INN}
C {lab_pin.sym} 2800 50 0 0 {name=l33 sig_type=std_logic lab=INN}
C {code_shown.sym} 0 350 0 0 {name=SETUP only_toplevel=false value="* models, temperature and supply of the corner, bench parameters, device under test:
* written into the run folder by urvik (corner.spice, params.spice, dut.spice)
.include corner.spice
.include params.spice
.include dut.spice
.model dclamp D
* KLU, ngspice's sparse solver: 1.5-3x faster on the extracted layout, the same figures
.option klu
* only the vectors the control block reads (the ammeters add their own .save lines): on an
* extracted layout every saved vector costs time in every analysis
.save v(out) v(inn) i(vprb)
"}
C {code_shown.sym} 900 350 0 0 {name=CONTROL only_toplevel=false value="
* Output swing: unity-gain buffer into the rated load (CL || RL to VDD/2). At each input level in
* $urvik_vins the loop gain at 1 Hz (Tian probe) is the open-loop gain there; the swing is the
* output range where it stays >= the bound (spec: 60 dB). One URVIK line per level. Each level's op
* starts from the previous one's solution (`source warm.ngs`, see urvik/warmstart.py).
.control
if $?urvik_vins = 0
  set urvik_vins = ( 0.1 1.65 3.2 )
end
foreach vi $urvik_vins
  alter vin dc = $vi
  alter vprb acmag = 0
  alter iprb acmag = 0
  op
  source warm.ngs
  let vo = v(out)
  set vo_s = $&vo
  alter vprb acmag = 1
  ac lin 1 1 1
  set p1 = $curplot
  alter vprb acmag = 0
  alter iprb acmag = 1
  ac lin 1 1 1
  set p2 = $curplot
  let t = -1/(1-1/(2*(\{$p1\}.i(vprb)*\{$p2\}.v(inn)-\{$p1\}.v(inn)*\{$p2\}.i(vprb))+\{$p1\}.v(inn)+\{$p2\}.i(vprb)))
  let g0 = db(t)
  echo URVIK vin=$vi vout=$vo_s gain_db=$&g0
* free this level's plots: on an extracted layout every op/ac plot holds thousands of vectors
* (about 30 MB a level, 4 GB over the sweep: eight in parallel ran out of memory)
  destroy all
end
echo URVIK_DONE
quit
.endc
"}
