v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=VCM}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -400 -20 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l6 lab=TOP}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=VCM}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDDA}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l9 lab=ENB}
T {at 1.0 V only the pmos conducts 0.65 V} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=VCM}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=TOP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=EN}
T {helps at 1.3 V} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 20 180 0 1 {name=l15 lab=ENB}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 lab=VDDA}
C {devices/lab_pin.sym} -20 150 0 0 {name=l17 lab=EN}
T {gate inverter} 70 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 20 280 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l21 lab=EN}
C {sg13g2_pr/cap_cpara.sym} 250 200 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 250 170 0 1 {name=l22 lab=ENB}
C {devices/lab_pin.sym} 250 230 0 1 {name=l23 lab=VSS}
T {wire estimate} 280 190 0 0 0.2 0.2 {}
