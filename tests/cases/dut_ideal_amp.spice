* An ideal single-pole amplifier with the amplifier pins in another order and other names, for
* testing the benches and the pin map against closed forms (bench-only element; never a block).
* A0 = gm*R = 1e-3 * 1e7 = 80 dB, pole 1/(2 pi R C) = 15.9 Hz, GBW = gm/(2 pi C) = 15.9 MHz.
* A second pole at 1/(2 pi R2 C2) = 31.8 MHz through a unity buffer stage. Supply and common
* mode reach x through 1 nS each against gm = 1 mS: PSRR = CMRR = 120 dB.
.subckt idealamp vout vm vp vpos vneg ena bias
G1 0 x vp vm 1m
R1 x 0 10Meg
GSUP 0 x vpos 0 1n
GCMP 0 x vp 0 0.5n
GCMM 0 x vm 0 0.5n
C1 x 0 10p
E2 y 0 x 0 1
R2 y vout 50
C2 vout 0 100p
Rbias bias vneg 100k
Rena ena vneg 1Meg
Rsup vpos vneg 100k
.ends idealamp
