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
L 4 -100 260 100 260 {}
L 4 -100 -20 -100 260 {}
L 4 100 -20 100 260 {}
B 5 117.5 -2.5 122.5 2.5 {name=TOP dir=inout}
L 4 100 0 120 0 {}
T {TOP} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=B10 dir=inout}
L 4 100 20 120 20 {}
T {B10} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=B9 dir=inout}
L 4 100 40 120 40 {}
T {B9} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=B8 dir=inout}
L 4 100 60 120 60 {}
T {B8} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=B7 dir=inout}
L 4 100 80 120 80 {}
T {B7} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=B6 dir=inout}
L 4 100 100 120 100 {}
T {B6} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=B5 dir=inout}
L 4 100 120 120 120 {}
T {B5} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=B4 dir=inout}
L 4 100 140 120 140 {}
T {B4} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=B3 dir=inout}
L 4 100 160 120 160 {}
T {B3} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=B2 dir=inout}
L 4 100 180 120 180 {}
T {B2} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=B1 dir=inout}
L 4 100 200 120 200 {}
T {B1} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=B0 dir=inout}
L 4 100 220 120 220 {}
T {B0} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=VSS dir=inout}
L 4 100 240 120 240 {}
T {VSS} 95 234 0 1 0.2 0.2 {}
T {@symname} -40 265 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
