v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_thd: total harmonic distortion of the unity-gain buffer, 10 kHz} -200 -500 0 0 0.4 0.4 {}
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
C {vsource.sym} 1400 0 0 0 {name=VIN value="sin(\{vdd/2\} \{amp_pk\} 10k)"}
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
* KLU, ngspice's sparse solver: 1.5-3x faster on the extracted layout, the same figures
.option klu
* only what the harmonics are computed from: a 500 us transient of every node of an extracted
* layout takes gigabytes (the ammeters add their own .save lines)
.save v(out) v(inp)
"}
C {code_shown.sym} 900 350 0 0 {name=CONTROL only_toplevel=false value="
* THD: unity-gain buffer, 10 kHz sine of amplitude amp_pp_33 * vdd/3.3 (peak to peak) around VDD/2.
* Fourier coefficients of harmonics 1..5 by integration over the second of 2 periods (the first
* holds the start, which settles within microseconds); 50 ns steps, 2,000 a period. Against the
* last of 5 periods at 20 ns (the bench before 2026-12-17) tests/test_speed_recipe.py holds the THD
* within 0.01 dB in both views (extracted layout, tt 27 C: -72.7376 vs -72.7359 dB); the floor
* moves from about -164 to -137 dB, still far below the figure.
* THD = sqrt(sum h2..h5^2)/h1. The input's own THD is reported as the bench's floor.
.param amp_pk=\{amp_pp_33*vdd/3.3/2\}
.control
tran 50n 200u 0 50n
let w = 2*pi*1e4
let k = 1
foreach n 1 2 3 4 5
  let c = v(out)*cos($n*w*time)
  let s = v(out)*sin($n*w*time)
  let ci = v(inp)*cos($n*w*time)
  let si = v(inp)*sin($n*w*time)
  meas tran a$n integ c from=100u to=200u
  meas tran b$n integ s from=100u to=200u
  meas tran ai$n integ ci from=100u to=200u
  meas tran bi$n integ si from=100u to=200u
end
let h1 = sqrt(a1^2 + b1^2)
let hh = sqrt(a2^2+b2^2+a3^2+b3^2+a4^2+b4^2+a5^2+b5^2)
let thd_db = 20*log10(hh/h1)
let hi1 = sqrt(ai1^2 + bi1^2)
let hhi = sqrt(ai2^2+bi2^2+ai3^2+bi3^2+ai4^2+bi4^2+ai5^2+bi5^2)
let thd_in_db = 20*log10(hhi/hi1)
let amp_out_pp = 2*h1*2/100u
echo URVIK thd_db=$&thd_db thd_input_db=$&thd_in_db amp_out_pp_v=$&amp_out_pp
set wr_singlescale
set wr_vecnames
linearize v(out)
fft v(out)
* a bin that is exactly zero would stop db(): floor the spectrum at 1e-15 V (-300 dB)
let mag_db = db(mag(v(out)) + 1e-15)
let freq = real(frequency)
wrdata thd_spectrum.txt freq mag_db
echo URVIK_DONE
quit
.endc
"}
