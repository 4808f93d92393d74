* The ideal amplifier of dut_ideal_amp.spice without enable or bias input, for testing a pin map
* that declares kit pins absent (EN, IBIAS -> None) and ties a DUT port to a kit supply pin
* (bench-only elements; never a block). Same core: A0 = 80 dB, GBW = 15.9 MHz, second pole
* 31.8 MHz. Its only supply current is through resistors, so the quiescent current has a closed
* form: idealamp_bare draws VDD/Rsup = VDD/100k; idealamp_pd also VDD/Rpd = VDD/250k through its
* power-down input pd when pd is held at VSS (nothing when pd is at VDD).
.subckt idealamp_bare vout vm vp vpos vneg
G1 0 x vp vm 1m
R1 x 0 10Meg
GSUP 0 x vpos 0 1n
GCMP 0 x vp 0 0.5n
GCMM 0 x vm 0 0.5n
C1 x 0 10p
E2 y 0 x 0 1
R2 y vout 50
C2 vout 0 100p
Rsup vpos vneg 100k
.ends idealamp_bare

.subckt idealamp_pd vpos vneg pd vp vm vout
G1 0 x vp vm 1m
R1 x 0 10Meg
GSUP 0 x vpos 0 1n
GCMP 0 x vp 0 0.5n
GCMM 0 x vm 0 0.5n
C1 x 0 10p
E2 y 0 x 0 1
R2 y vout 50
C2 vout 0 100p
Rsup vpos vneg 100k
Rpd vpos pd 250k
.ends idealamp_pd
