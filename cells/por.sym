v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 60 100 60 {}
L 4 -100 -20 -100 60 {}
L 4 100 -20 100 60 {}
B 5 117.5 -2.5 122.5 2.5 {name=RST_N dir=out}
L 4 100 0 120 0 {}
T {RST_N} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VDDA dir=inout}
L 4 100 20 120 20 {}
T {VDDA} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 4 100 40 120 40 {}
T {VSS} 95 34 0 1 0.2 0.2 {}
T {@symname} -40 65 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
