v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_noise: input-referred noise of the unity-gain buffer} -200 -500 0 0 0.4 0.4 {}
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
C {vsource.sym} 1400 0 0 0 {name=VIN value="dc \{vcm\} ac 1"}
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
* no KLU here: ngspice 45 refuses a noise analysis under it
* only the vectors the control block reads (the ammeters add their own .save lines): on an
* extracted layout every saved vector costs time in every analysis. A noise analysis saves no data
* unless its own vectors are named.
.save v(out) inoise_spectrum inoise_total
"}
C {code_shown.sym} 900 350 0 0 {name=CONTROL only_toplevel=false value="
* Input-referred noise of the unity-gain buffer (INP driven by VIN, INN = OUT): spot densities at
* 1 kHz and 10 kHz, and the total over 10 Hz - 10 MHz. The op first, then `source warm.ngs`
* (urvik/warmstart.py): the op inside each noise analysis starts from that solution.
.control
op
source warm.ngs
noise v(out) vin lin 1 1k 1k
let n1k = inoise_spectrum*1e9
echo URVIK noise_1k_nv_rthz=$&n1k
noise v(out) vin lin 1 10k 10k
let n10k = inoise_spectrum*1e9
echo URVIK noise_10k_nv_rthz=$&n10k
* a swept noise analysis makes two plots: the spectrum (noise3 here) and the totals (noise4)
noise v(out) vin dec 10 10 10meg
setplot noise3
let freq = real(frequency)
let nd = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt freq nd
setplot noise4
let nint = inoise_total*1e6
echo URVIK noise_int_uv=$&nint
echo URVIK_DONE
quit
.endc
"}
