* A behavioural amplifier with a known systematic input offset and no mismatch (bench-only
* elements; never a block). Same ports, in the same order, as dut_ideal_amp.spice's idealamp.
* It amplifies v(vp) - 2 mV - v(vm) with A = gm R1 = 1 mS x 1 GOhm = 1e6 (120 dB). As the offset
* bench's unity buffer (OUT = INN), OUT - INP = -(2 mV A + Vcm)/(1 + A): -2.0002 mV at 0.2 V,
* -2.00165 mV at 1.65 V, -2.0031 mV at 3.1 V (VDD = 3.3 V). Every Monte Carlo sample is the same
* (no device has mismatch), so sigma = 0 and |mean| + 3 sigma = 2.0031 mV, at Vcm = 3.1 V.
.subckt offsetamp vout vm vp vpos vneg ena bias
VOS vpi vp dc -2m
G1 0 x vpi vm 1m
R1 x 0 1G
C1 x 0 1n
E2 vout 0 x 0 1
Rbias bias vneg 100k
Rsup vpos vneg 100k
.ends offsetamp
