v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -60 0 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 420 0 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -520 0 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -520 -260 0 1 {name=p4 lab=VDDA}
C {devices/iopin.sym} -520 260 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 3 0 {name=M1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 1 0 {name=M2 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -70 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 70 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -180 60 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
N -520 -260 360 -260 {}
N -520 260 360 260 {}
N -520 0 -300 0 {}
N -300 -70 -300 70 {}
N -260 -100 -260 -260 {}
N -260 100 -260 260 {}
N -260 -70 -240 -70 {}
N -240 -70 -240 -100 {}
N -240 -100 -260 -100 {}
N -260 70 -240 70 {}
N -240 70 -240 100 {}
N -240 100 -260 100 {}
N -260 -40 -260 40 {}
N -260 0 -180 0 {}
N -180 0 -180 30 {}
N -180 90 -180 260 {}
N 70 -100 70 100 {}
N 130 -100 130 100 {}
N -180 0 -180 -200 {}
N -180 -200 100 -200 {}
N 100 -200 100 -140 {}
N -420 0 -420 200 {}
N -420 200 100 200 {}
N 100 200 100 140 {}
N -60 0 70 0 {}
N 130 0 420 0 {}
C {devices/lab_wire.sym} -200 0 0 0 {name=l1 lab=ENB}
C {devices/lab_pin.sym} 100 -100 1 0 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 100 100 3 0 {name=l3 lab=VSS}
T {gate inverter} -170 -110 0 0 0.2 0.2 {}
T {wire estimate} -160 105 0 0 0.2 0.2 {}
T {twice the nmos width for equal strength} 170 -150 0 0 0.2 0.2 {}
T {0.5 um: no dead band at mid input at ss 1.0 V 0 C} 170 140 0 0 0.2 0.2 {}
