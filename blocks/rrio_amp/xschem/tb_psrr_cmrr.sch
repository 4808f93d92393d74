v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_psrr_cmrr: supply and common-mode rejection of the buffer} -200 -500 0 0 0.4 0.4 {}
C {vsource.sym} 0 0 0 0 {name=VDD value="dc \{vdd\} ac 0"}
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
C {vsource.sym} 1400 0 0 0 {name=VIN value="dc \{vcm\} ac 0"}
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
C {vsource.sym} 2200 0 0 0 {name=VCMF value="dc 0 ac 0"}
N 2200 -30 2200 -50 {lab=INN}
C {lab_pin.sym} 2200 -50 0 0 {name=l26 sig_type=std_logic lab=INN}
N 2200 30 2200 50 {lab=OUT}
C {lab_pin.sym} 2200 50 0 0 {name=l27 sig_type=std_logic lab=OUT}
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
.save v(out)
"}
C {code_shown.sym} 900 350 0 0 {name=CONTROL only_toplevel=false value="
* PSRR: AC on the supply only; CMRR: the same AC on INP and in series between OUT and INN
* (INP = INN = vcm + vc in the buffer, so Vout/vc = Acm/Adm). Both as -20 log10 |Vout/v|.
* The op first, then `source warm.ngs` (urvik/warmstart.py): each AC's op starts from that solution.
.control
op
source warm.ngs
alter vdd acmag = 1
alter vin acmag = 0
alter vcmf acmag = 0
ac dec 10 1 1meg
meas ac g0 find vdb(out) at=1
meas ac g1 find vdb(out) at=10k
meas ac g2 find vdb(out) at=100k
let p0 = -g0
let p1 = -g1
let p2 = -g2
echo URVIK psrr_dc_db=$&p0 psrr_10k_db=$&p1 psrr_100k_db=$&p2
let psrr_db = -vdb(out)
let freq = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata psrr.txt freq psrr_db
alter vdd acmag = 0
alter vin acmag = 1
alter vcmf acmag = 1
ac dec 10 1 1meg
meas ac h0 find vdb(out) at=1
meas ac h1 find vdb(out) at=10k
meas ac h2 find vdb(out) at=100k
let cmrr_db = -vdb(out)
let freq = real(frequency)
wrdata cmrr.txt freq cmrr_db
let c0 = -h0
let c1 = -h1
let c2 = -h2
echo URVIK cmrr_dc_db=$&c0 cmrr_10k_db=$&c1 cmrr_100k_db=$&c2
echo URVIK_DONE
quit
.endc
"}
