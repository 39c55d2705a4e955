v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -120 80 120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INP dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INN dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CLK dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TRIM5 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM4 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM3 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM0 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=CAL dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDDA dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 -100 -100 -80 -100 {}
T {INP} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
T {INN} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
T {CLK} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {TRIM5} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {TRIM4} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {TRIM3} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {TRIM2} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {TRIM1} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {TRIM0} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {CAL} -75 74 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {OUT} 75 -6 0 1 0.15 0.15 {}
L 4 0 -140 0 -120 {}
T {VDDA} 5 -115 0 0 0.15 0.15 {}
L 4 0 120 0 140 {}
T {VSS} 5 103 0 0 0.15 0.15 {}
T {@symname} -30 -20 0 0 0.2 0.2 {}
T {@name} -30 5 0 0 0.2 0.2 {}
