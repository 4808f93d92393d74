* Behavioural amplifiers for the loop-gain bench's honesty tests (bench-only elements; never a
* block). Same ports, in the same order, as dut_ideal_amp.spice's idealamp, and the same core:
* gm into R1 || C1, a unity buffer, R2 into C2 + the bench's CL. T(s) = gm R1 / ((1 + s R1 C1)
* (1 + s R2 (C2 + CL))); R1 C1 pole 1.59 kHz, R2 (C2 + CL) pole 28.9 MHz (C2 + CL = 110 pF).
* In the bench both inputs sit at the common mode under test (0.2 V, VDD/2, VDD - 0.2 V).

* cmfail: idealamp (gm 1 mS, A0 = 80 dB, UGB 14.3 MHz, PM 63.7 deg) whose operating point has no
* solution when its input is between 0.1 and 0.3 V: the branch of Bsing then reads v(n) = v(n) + 1
* (singular Jacobian, no solution); elsewhere v(n) = 0.5 v(n) (n = 0). The window leaves out 0 V,
* Newton's first guess, so an op at any other level never passes through it. ngspice reports the
* op failed at Vcm = 0.2 V only; at VDD/2 and VDD - 0.2 V the loop gain is idealamp's.
.subckt cmfail vout vm vp vpos vneg ena bias
G1 0 x vp vm 1m
R1 x 0 10Meg
C1 x 0 10p
E2 y 0 x 0 1
R2 y vout 50
C2 vout 0 100p
Bsing n 0 V = v(n)*(v(vp) > 0.1 && v(vp) < 0.3 ? 1 : 0.5) + (v(vp) > 0.1 && v(vp) < 0.3 ? 1 : 0)
Rbias bias vneg 100k
Rena ena vneg 1Meg
Rsup vpos vneg 100k
.ends cmfail

* gmcm: the transconductance rises with the input level, gm = 1 mS x (1 + (Vin - 1.65 V)/2.9 V):
* 0.5 mS at 0.2 V, 1 mS at 1.65 V, 1.5 mS at 3.1 V (VDD = 3.3 V). The UGB rises with gm towards
* the 28.9 MHz pole, so the phase margin is lowest at the top of the input range: closed form
* (tests/test_bench_honesty.py) UGB 7.69 / 14.27 / 19.73 MHz, PM 75.1 / 63.75 / 55.7 deg at 0.2 /
* 1.65 / 3.1 V, A0 74.0 / 80.0 / 83.5 dB. (The small-signal gain from INN is -gm(Vin): the loop sees
* gm at the operating point.)
.subckt gmcm vout vm vp vpos vneg ena bias
B1 0 x I = 1m*(1 + (v(vp) - 1.65)/2.9)*(v(vp) - v(vm))
R1 x 0 10Meg
C1 x 0 10p
E2 y 0 x 0 1
R2 y vout 50
C2 vout 0 100p
Rbias bias vneg 100k
Rena ena vneg 1Meg
Rsup vpos vneg 100k
.ends gmcm

* lowgain: gm R1 = 0.5 (-6.02 dB at DC, falling from there): |T| never reaches 0 dB, so there is
* no UGB and no phase margin; the phase stays above -180 deg (two poles), so no gain margin.
.subckt lowgain vout vm vp vpos vneg ena bias
G1 0 x vp vm 50n
R1 x 0 10Meg
C1 x 0 10p
E2 y 0 x 0 1
R2 y vout 50
C2 vout 0 100p
Rbias bias vneg 100k
Rena ena vneg 1Meg
Rsup vpos vneg 100k
.ends lowgain

* slowpole: A0 = gm R1 = 1 mS x 100 GOhm = 160 dB with its pole at 1/(2 pi 100G 10p) = 0.159 Hz:
* at the sweep's first point (0.1 Hz) |T| is already 1.45 dB below A0 and falls 14.6 dB over the
* first decade (closed form in the test), so 0.1 Hz is not DC. UGB (gm/(2 pi C1), about 14.3 MHz
* with the second pole) is still found.
.subckt slowpole vout vm vp vpos vneg ena bias
G1 0 x vp vm 1m
R1 x 0 100G
C1 x 0 10p
E2 y 0 x 0 1
R2 y vout 50
C2 vout 0 100p
Rbias bias vneg 100k
Rena ena vneg 1Meg
Rsup vpos vneg 100k
.ends slowpole
