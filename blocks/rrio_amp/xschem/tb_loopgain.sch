v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_loopgain: loop gain of the unity-gain buffer by Tian's probe (VPRB, IPRB), over input common mode} -200 -500 0 0 0.4 0.4 {}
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
C {vsource.sym} 2200 0 0 0 {name=VPRB value="dc 0 ac 0"}
N 2200 -30 2200 -50 {lab=INN}
C {lab_pin.sym} 2200 -50 0 0 {name=l26 sig_type=std_logic lab=INN}
N 2200 30 2200 50 {lab=OUT}
C {lab_pin.sym} 2200 50 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {isource.sym} 2400 0 0 0 {name=IPRB value="dc 0 ac 0"}
N 2400 -30 2400 -50 {lab=GND}
C {gnd.sym} 2400 -50 0 0 {name=l28 lab=GND}
N 2400 30 2400 50 {lab=INN}
C {lab_pin.sym} 2400 50 0 0 {name=l29 sig_type=std_logic lab=INN}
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
.save v(vdd) v(inp) v(inn) v(out) i(vprb)
"}
C {code_shown.sym} 900 350 0 0 {name=CONTROL only_toplevel=false value="
* Loop gain by Tian's method: probe VPRB (series) and IPRB (shunt) at INN, inside the closed loop.
* For each input common mode in $urvik_vcms both inputs sit at that level while the output stays
* at VDD/2 (VPRB carries the DC difference), so the input stage alone is swept: offset
* V(INP) - V(INN) from the op, then two AC runs and
* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)).  One URVIK line per common mode.
* Nothing is reported that was not found: dc_gain_db is |T| at the sweep's first point (0.1 Hz),
* with dc_flat_db (max - min of |T| over the first decade, 0.1-1 Hz) and dc_slope_db
* (|T|(1 Hz) - |T|(0.1 Hz)) beside it, so the reader can tell a flat DC gain from a slope. UGB and
* phase margin where |T| falls through 0 dB (its last fall), else nan; gain margin where the phase
* first falls through -180 deg, else nan; f_end_hz, tdb_end_db, tph_end_deg: the sweep's last
* point, which says how far the sweep looked (up to $urvik_fstop: 1 GHz for the margins; the CM sweep,
* which reads only the DC gain and the offset, stops at 10 Hz).
* After each op, `source warm.ngs` (written by urvik) makes that solution every MOSFET's first
* Newton iterate in the next op (the ones inside the ACs too): see urvik/warmstart.py.
.control
if $?urvik_vcms = 0
  set urvik_vcms = ( 1.65 )
end
if $?urvik_bode = 0
  set urvik_bode = 1.65
end
if $?urvik_fstop = 0
  set urvik_fstop = 1e9
end
set wr_singlescale
set wr_vecnames
op
source warm.ngs
let vm = v(vdd)/2
set vmid = $&vm
foreach vc $urvik_vcms
  alter vin dc = $vc
  let sh = $vc - $vmid
  alter vprb dc = $&sh
  alter vprb acmag = 0
  alter iprb acmag = 0
  op
  source warm.ngs
  let vos_mv = 1000*(v(inp) - v(inn))
  let vo = v(out)
  set vo_s = $&vo
  set vos_s = $&vos_mv
  alter vprb acmag = 1
  ac dec 20 0.1 $urvik_fstop
  set p1 = $curplot
  alter vprb acmag = 0
  alter iprb acmag = 1
  ac dec 20 0.1 $urvik_fstop
  set p2 = $curplot
  let t = -1/(1-1/(2*(\{$p1\}.i(vprb)*\{$p2\}.v(inn)-\{$p1\}.v(inn)*\{$p2\}.i(vprb))+\{$p1\}.v(inn)+\{$p2\}.i(vprb)))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let dc_gain_db = tdb[0]
  let tdec = tdb[0,20]
  let dc_flat_db = vecmax(tdec) - vecmin(tdec)
  let dc_slope_db = tdb[20] - tdb[0]
  let f_end_hz = real(frequency[length(frequency)-1])
  let tdb_end_db = tdb[length(tdb)-1]
  let tph_end_deg = tph[length(tph)-1]
  set ugb_s = nan
  set pm_s = nan
  set gm_s = nan
  let tdbmin = vecmin(tdb)
  if tdb[0] > 0
    if tdbmin < 0
      meas ac ugb_hz when tdb=0 fall=LAST
      meas ac ph_ugb find tph at=ugb_hz
      let pm_deg = 180 + ph_ugb
      let ugb_mhz = ugb_hz/1e6
      set ugb_s = $&ugb_mhz
      set pm_s = $&pm_deg
    end
  end
  let phmin = vecmin(tph)
  if tph[0] > -180
    if phmin < -180
      meas ac f180 when tph=-180 fall=1
      meas ac t180 find tdb at=f180
      let gain_margin_db = -t180
      set gm_s = $&gain_margin_db
    end
  end
  echo URVIK vcm=$vc vout=$vo_s vos_mv=$vos_s dc_gain_db=$&dc_gain_db dc_flat_db=$&dc_flat_db dc_slope_db=$&dc_slope_db ugb_mhz=$ugb_s pm_deg=$pm_s gain_margin_db=$gm_s f_end_hz=$&f_end_hz tdb_end_db=$&tdb_end_db tph_end_deg=$&tph_end_deg
  if $vc = $urvik_bode
    let freq = real(frequency)
    wrdata bode.txt freq tdb tph
  end
* free this common mode's plots (an extracted layout's plots hold thousands of vectors each)
  destroy all
end
echo URVIK_DONE
quit
.endc
"}
