v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ramp: one conversion of the ramp generator - disabled current, start-up, the ramp at every clock edge (major codes, INL), reset, currents; RAMP waveform to ramp.txt for the behavioural converter} -200 -500 0 0 0.4 0.4 {}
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
C {ammeter.sym} 400 0 0 0 {name=VDDAM savecurrent=true spice_ignore=0}
N 400 -30 400 -50 {lab=VDDS}
C {lab_pin.sym} 400 -50 0 0 {name=l5 sig_type=std_logic lab=VDDS}
N 400 30 400 50 {lab=VDDA}
C {lab_pin.sym} 400 50 0 0 {name=l6 sig_type=std_logic lab=VDDA}
C {vsource.sym} 600 0 0 0 {name=VEN value="pwl(0 0 \{t_en\} 0 \{t_en+10n\} \{vdd\})"}
N 600 -30 600 -50 {lab=EN}
C {lab_pin.sym} 600 -50 0 0 {name=l7 sig_type=std_logic lab=EN}
N 600 30 600 50 {lab=GND}
C {gnd.sym} 600 50 0 0 {name=l8 lab=GND}
C {vsource.sym} 800 0 0 0 {name=VRST value="pwl(0 \{vdd\} \{t0\} \{vdd\} \{t0+5n\} 0 \{t_r\} 0 \{t_r+5n\} \{vdd\})"}
N 800 -30 800 -50 {lab=RST}
C {lab_pin.sym} 800 -50 0 0 {name=l9 sig_type=std_logic lab=RST}
N 800 30 800 50 {lab=GND}
C {gnd.sym} 800 50 0 0 {name=l10 lab=GND}
C {dut_ramp.sym} 1200 0 0 0 {name=XDUT}
N 1180 -100 1180 -120 {lab=VDD}
C {lab_pin.sym} 1180 -120 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 1220 -100 1220 -120 {lab=VDDA}
C {lab_pin.sym} 1220 -120 2 0 {name=l12 sig_type=std_logic lab=VDDA}
N 1200 100 1200 120 {lab=GND}
C {gnd.sym} 1200 120 0 0 {name=l13 lab=GND}
N 1100 -40 1070 -40 {lab=EN}
C {lab_pin.sym} 1070 -40 0 0 {name=l14 sig_type=std_logic lab=EN}
N 1100 0 1070 0 {lab=RST}
C {lab_pin.sym} 1070 0 0 0 {name=l15 sig_type=std_logic lab=RST}
N 1300 0 1330 0 {lab=RAMP}
C {lab_pin.sym} 1330 0 2 0 {name=l16 sig_type=std_logic lab=RAMP}
C {capa.sym} 1500 0 0 0 {name=CL value="\{cl\}" m=1}
N 1500 -30 1500 -50 {lab=RAMP}
C {lab_pin.sym} 1500 -50 0 0 {name=l17 sig_type=std_logic lab=RAMP}
N 1500 30 1500 50 {lab=GND}
C {gnd.sym} 1500 50 0 0 {name=l18 lab=GND}
C {code_shown.sym} 0 350 0 0 {name=SETUP only_toplevel=false value="* models, temperature and supply of the corner, bench parameters (t_en t0 t_r tclk cl),
* device under test: written into the run folder by urvik (corner.spice, params.spice, dut.spice)
.include corner.spice
.include params.spice
.include dut.spice
* only the vector the control block reads (the ammeters add their own .save lines): on an
* extracted layout every saved vector costs time at every time step
.save v(ramp)
* 1e15 Ohm from every node to ground (1 fS: at most a few fA a node against the disabled current's
* 0.2-0.4 nA): disabled, the extracted netlist's nodes between off devices float on gmin alone, and
* at sf_mm 27 C 3.6 V the disabled operating point failed gmin and source stepping for 18 of 20
* seeds (ngspice's transient-op fallback then gave -53 to +57 uA); with it the same seeds converge
* directly (0.384 nA at seed 20261225; 0.3447 -> 0.3498 nA at a seed that converged without it)
.option rshunt=1e15
"}
C {code_shown.sym} 900 350 0 0 {name=CONTROL only_toplevel=false value="
* One URVIK line per run. Disabled current (op, EN low); then one conversion: EN rises at t_en with RST high (start-up),
* RST falls at t0 (5 ns edge; clock edge 0 at its middle), the counter's edges k Tclk later,
* RST rises after ncodes clocks (reset). The timing comes as variables urvik_ten urvik_t0
* urvik_tclk urvik_ncodes urvik_tend (the same numbers as the parameters).
* Code transition k (k = 1 .. n-1) is the ramp at edge k; LSB is the end-point one.
* After the disabled op, `source warm.ngs` (urvik/warmstart.py) makes it every MOSFET's first Newton
* iterate: the transient's op (the disabled state again) starts there.
* Solvers: the disabled op with ngspice's default one (option sparse: each Monte Carlo sample of a
* batch starts there again), the transient with KLU (2x faster on the extracted layout, the same
* figures). Under KLU the cold disabled op failed every DC method on the schematic at ff -40 C 3.3 V,
* where the default solver converges (2026-12-17).
.control
option sparse
op
source warm.ngs
let idis_na = (vddm#branch + vddam#branch)*1e9
let idis_gen_na = vddm#branch*1e9
option klu
tran 5n $urvik_tend 0 5n
let ten = $urvik_ten
let t0 = $urvik_t0
let tclk = $urvik_tclk
let n = $urvik_ncodes
let te0 = t0 + 2.5n
let tr = te0 + n*tclk
let tend = $urvik_tend
meas tran vstart find v(ramp) at=$&t0
* supply currents: averages over the conversion (the buffer's moves with the ramp's level; a single
* time point also catches the trapezoidal rule's point-to-point ringing of branch currents)
meas tran idd_gen avg vddm#branch from=$&te0 to=$&tr
meas tran idd_buf avg vddam#branch from=$&te0 to=$&tr
let vk = vector(n+1)
let k = 0
while k <= n
  let tk = te0 + k*tclk
  meas tran vkk find v(ramp) at=$&tk
  let vk[k] = vkk
  let k = k + 1
end
let lsb = (vk[n-1] - vk[1])/(n-2)
let idx = vector(n+1)
let dev = abs(vk - (vk[1] + (idx - 1)*lsb))/lsb
let dev[0] = 0
let dev[n] = 0
let ramp_inl_lsb = maximum(dev)
let vend = vk[n]
let slope = (vend - vk[0])/(n*tclk)*1e-6
let wmaj = vector(8)
let j = 0
foreach c 1 63 64 127 128 191 192 254
  let cc = $c
  let wmaj[j] = abs((vk[cc+1] - vk[cc])/lsb - 1)
  let j = j + 1
end
let dmaj = maximum(wmaj)
let w63 = (vk[64] - vk[63])/lsb
let w127 = (vk[128] - vk[127])/lsb
let w191 = (vk[192] - vk[191])/lsb
let w1 = (vk[2] - vk[1])/lsb
let w254 = (vk[255] - vk[254])/lsb
let v0 = vk[0]
let v1 = vk[1]
let v63 = vk[63]
let v64 = vk[64]
let v127 = vk[127]
let v128 = vk[128]
let v191 = vk[191]
let v192 = vk[192]
let v255 = vk[255]
* timing: where the ramp crosses the ideal (end-point) transition levels of codes 64, 128, 192
let l64 = vk[1] + 63*lsb
let l128 = vk[1] + 127*lsb
let l192 = vk[1] + 191*lsb
meas tran tx64 when v(ramp)=$&l64 from=$&te0 cross=1
meas tran tx128 when v(ramp)=$&l128 from=$&te0 cross=1
meas tran tx192 when v(ramp)=$&l192 from=$&te0 cross=1
let terr64 = (tx64 - te0)/tclk - 64
let terr128 = (tx128 - te0)/tclk - 128
let terr192 = (tx192 - te0)/tclk - 192
* start-up and reset: until RAMP stays within half an LSB of the start voltage
let err = abs(v(ramp) - vstart)
let tol = lsb/2
meas tran tsu when err=$&tol from=$&ten to=$&t0 cross=LAST
meas tran trs when err=$&tol from=$&tr to=$&tend cross=LAST
let startup_us = (tsu - ten)*1e6
let reset_us = (trs - tr)*1e6
let idd_gen_ua = idd_gen*1e6
let idd_buf_ua = idd_buf*1e6
let idd_total_ua = (idd_gen + idd_buf)*1e6
let lsb_mv = lsb*1e3
let idis_na = op1.idis_na
let idis_gen_na = op1.idis_gen_na
echo URVIK idis_na=$&idis_na idis_gen_na=$&idis_gen_na vstart=$&vstart vend=$&vend slope_v_per_us=$&slope lsb_mv=$&lsb_mv ramp_inl_lsb=$&ramp_inl_lsb dnl_major_lsb=$&dmaj w1=$&w1 w63=$&w63 w127=$&w127 w191=$&w191 w254=$&w254 v0=$&v0 v1=$&v1 v63=$&v63 v64=$&v64 v127=$&v127 v128=$&v128 v191=$&v191 v192=$&v192 v255=$&v255 terr64_clk=$&terr64 terr128_clk=$&terr128 terr192_clk=$&terr192 startup_us=$&startup_us reset_us=$&reset_us idd_gen_ua=$&idd_gen_ua idd_buf_ua=$&idd_buf_ua idd_total_ua=$&idd_total_ua te0=$&te0 tclk=$&tclk
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(ramp)
echo URVIK_DONE
quit
.endc
"}
