v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_startup: disabled current, quiescent current and enable-to-settled time of the buffer} -200 -500 0 0 0.4 0.4 {}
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
C {vsource.sym} 400 0 0 0 {name=VEN value="dc 0 pwl(0 0 \{t_en\} 0 \{t_en+10n\} \{vdd\})"}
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
N 1500 30 1470 30 {lab=OUT}
C {lab_pin.sym} 1470 30 0 0 {name=l20 sig_type=std_logic lab=OUT}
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
C {code_shown.sym} 0 350 0 0 {name=SETUP only_toplevel=false value="* models, temperature and supply of the corner, bench parameters, device under test:
* written into the run folder by urvik (corner.spice, params.spice, dut.spice)
.include corner.spice
.include params.spice
.include dut.spice
.model dclamp D
* no KLU here: on the extracted layout it moved the disabled current (0.18 nA) by 0.1-0.2 %
* only the vectors the control block reads (the ammeters add their own .save lines): on an
* extracted layout every saved vector costs time in every analysis
.save v(vdd) v(en) v(out)
"}
C {code_shown.sym} 900 350 0 0 {name=CONTROL only_toplevel=false value="
* Disabled current, enabled operating point, and the start-up from the disabled state.
* 1. op with EN at its DC value 0 (disabled): idis. Supply current = VDD pin + IBIAS pin (the bias
*    current counts in the quiescent current; with EN low the IBIAS switch is open and the bench's
*    clamp diode returns the bias source's current to its own supply).
* 2. op with EN's DC value at VDD (enabled): the final value vfinal of OUT and the quiescent
*    current iq_op_ua, from the circuit's own operating point rather than a transient's last point.
* 3. tran without uic: it starts from the disabled operating point (EN's waveform is 0 at t = 0)
*    with OUT held at VSS by the .ic below, so OUT starts from VSS as the row's condition says
*    (uic started every node at 0 and the class-AB output then rose to 0.13-0.19 V before EN did).
*    EN rises at t_en (10 ns edge). iq_tran_ua: the supply current's mean over the last microsecond
*    (a single time point catches the trapezoidal rule's current ringing), a cross-check of iq_op_ua.
* The reducer (benches.py) reads startup.txt: settling time from EN's edge to OUT's last entry into
* the 0.1 % band around vfinal, and whether OUT stays there long enough to call it settled.
* After the disabled op, `source warm.ngs` (urvik/warmstart.py) makes it every MOSFET's first Newton
* iterate: the transient's op (the disabled state again) starts there.
.param t_en=0.2u
.ic v(out)=0
.control
op
source warm.ngs
let idis_na = (vddm#branch + vibm#branch)*1e9
let idd_dis_na = vddm#branch*1e9
echo URVIK idis_na=$&idis_na idd_dis_na=$&idd_dis_na
let vdd_v = v(vdd)
alter ven dc = $&vdd_v
op
let vfinal = v(out)
let iq_op_ua = (vddm#branch + vibm#branch)*1e6
echo URVIK vfinal=$&vfinal iq_op_ua=$&iq_op_ua
* max step 10 ns: with the default (6 us / 50) the settled circuit stopped with 'timestep too small'
* on VIN's branch near 5.6 us at ff 27 C 3.6 V and ss 125 C 3.6 V
tran 2n 6u 0 10n
meas tran idd_on avg vddm#branch from=5u to=6u
meas tran iib_on avg vibm#branch from=5u to=6u
let iq_tran_ua = (idd_on + iib_on)*1e6
let vout_t0 = v(out)[0]
echo URVIK iq_tran_ua=$&iq_tran_ua vout_t0=$&vout_t0
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(en) v(out)
echo URVIK_DONE
quit
.endc
"}
