* Behavioural amplifiers for the start-up bench's honesty tests (bench-only elements; never a
* block). Same ports, in the same order, as dut_ideal_amp.spice's idealamp. EN enables them: en1 is
* EN as a level from 0 to 1 (it follows EN's 10 ns edge in the bench).

* settleamp: a one-pole buffer gm = 100 uS into the bench's CL = 10 pF, Rout = 1 GOhm.
* Closed form (bench: input 1.65 V, OUT from 0 V): final value 1.65 gm Rout/(1 + gm Rout) =
* 1.649984 V; OUT(t) = final (1 - exp(-t/tau)) from EN's 50 % point (the 10 ns linear edge adds
* the same integral as a step there), tau = CL/(gm + 1/Rout) = 99.999 ns, so it enters the 0.1 %
* band tau ln(1000) = 0.6908 us after EN and stays. Supply current enabled: Bsup 50 uA plus the
* bench's 10 uA IBIAS through Rbias = 60 uA (EN low: 10 uA, Bsup off).
* The start-state trap: pg is the "gate" of an output device Bpo (1 mA/V above 0.5 V of drive),
* held at vpos through Rpg at the operating point (device off, disabled or not). A transient from
* uic (every node at 0 V) starts pg at 0 V: Bpo then pushes about 19 pC into CL in the first
* ~20 ns, and OUT sits near 1.9 V long before EN rises. From the disabled operating point it stays 0.
.subckt settleamp vout vm vp vpos vneg ena bias
Ben en1 0 V = min(max(v(ena, vneg)/v(vpos, vneg), 0), 1)
Bgm 0 vout I = 100u*(v(vp) - v(vm))*v(en1)
Rout vout vneg 1G
Bsup vpos vneg I = 50u*v(en1)
Rbias bias vneg 100k
Rpg pg vpos 10k
Cpg pg vneg 1p
Bpo vpos vout I = 1m*max(v(vpos, pg) - 0.5, 0)
.ends settleamp

* driftamp: settleamp with a slow tail: its input is offset by 10 mV x s, where s follows en1
* through a 50 us RC. The enabled operating point (s = 1) puts OUT at 1.66 x 1e5/(1e5 + 1) =
* 1.659983 V; at the end of the 6 us window (5.8 us after EN) s = 1 - exp(-5.8/50) = 0.11, so OUT
* is 1.651 V, 8.9 mV from its final value against a 0.1 % band of 1.66 mV: it never settles in the
* window (the last point of the transient would have called it settled at about 0.69 us).
.subckt driftamp vout vm vp vpos vneg ena bias
Ben en1 0 V = min(max(v(ena, vneg)/v(vpos, vneg), 0), 1)
Rsl s en1 50k
Csl s 0 1n
Bgm 0 vout I = 100u*(v(vp) + 10m*v(s) - v(vm))*v(en1)
Rout vout vneg 1G
Bsup vpos vneg I = 50u*v(en1)
Rbias bias vneg 100k
.ends driftamp
