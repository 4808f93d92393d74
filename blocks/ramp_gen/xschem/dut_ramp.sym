v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist urvik_dut"
template="name=XDUT"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -60 40 -20 40 {}
L 4 -20 40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 0 80 0 100 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDD dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=VDDA dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=RST dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=RAMP dir=out}
T {DUT (urvik_dut)} -50 50 0 0 0.2 0.2 {}
T {the ramp generator under test: netlist + pin map given by the kit (dut.spice)} -100 110 0 0 0.15 0.15 {}
T {@name} 10 -75 0 0 0.2 0.2 {}
T {VDD} -35 -75 0 0 0.15 0.15 {}
T {VDDA} 5 -95 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
T {EN} -75 -45 0 0 0.15 0.15 {}
T {RST} -75 -5 0 0 0.15 0.15 {}
T {RAMP} 45 -15 0 0 0.15 0.15 {}
