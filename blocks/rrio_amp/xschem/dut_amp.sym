v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist urvik_dut"
template="name=XDUT"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 70 0 {}
L 4 -60 60 70 0 {}
L 4 70 0 100 0 {}
L 4 -100 -30 -60 -30 {}
L 4 -100 30 -60 30 {}
L 4 0 -80 0 -33 {}
L 4 0 33 0 80 {}
L 4 -100 -80 -40 -80 {}
L 4 -40 -80 -40 -51 {}
L 4 -100 80 -40 80 {}
L 4 -40 80 -40 51 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 -82.5 -97.5 -77.5 {name=EN dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=IBIAS dir=inout}
T {DUT (urvik_dut)} -50 -10 0 0 0.2 0.2 {}
T {the amplifier under test: netlist + pin map given by the kit (dut.spice)} -100 100 0 0 0.15 0.15 {}
T {+} -55 -40 0 0 0.25 0.25 {}
T {-} -55 20 0 0 0.25 0.25 {}
