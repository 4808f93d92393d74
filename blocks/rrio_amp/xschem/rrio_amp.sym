v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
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
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=EN dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=IBIAS dir=inout}
T {+} -55 -40 0 0 0.25 0.25 {}
T {-} -55 20 0 0 0.25 0.25 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 10 -60 0 0 0.2 0.2 {}
T {INP} -95 -45 0 0 0.15 0.15 {}
T {INN} -95 15 0 0 0.15 0.15 {}
T {OUT} 75 -15 0 0 0.15 0.15 {}
T {VDD} 5 -80 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
T {EN} -95 -95 0 0 0.15 0.15 {}
T {IBIAS} -95 85 0 0 0.15 0.15 {}
