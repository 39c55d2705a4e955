v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -100 0 0 {name=p1 lab=BP}
C {devices/ipin.sym} -500 -80 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -500 -60 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -500 -40 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -500 -20 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -500 0 0 0 {name=p6 lab=VSS}
T {nand2: pmos gate low only while en and d} -150 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l8 lab=GP}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l12 lab=GP}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 lab=GP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l16 lab=X1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l19 lab=X1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l22 lab=EN}
T {en inverter} 300 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l24 lab=ENB}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l26 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l27 lab=ENB}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l30 lab=EN}
T {nor2: nmos gate high only while en and not d} 700 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l32 lab=X2}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l34 lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l35 lab=X2}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l36 lab=GN}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l38 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l39 lab=GN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l43 lab=GN}
C {devices/lab_pin.sym} 820 130 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 780 100 0 0 {name=l46 lab=ENB}
T {output pair} 1100 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l47 lab=VREF}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l48 lab=BP}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l50 lab=GP}
T {3 kohm from 0.8 V at ss 0 C: the 3.2 pF msb plate settles in 500 ns with margin} 1270 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l51 lab=BP}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l54 lab=GN}
T {one size for every bit} 1270 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l55 lab=GP}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l56 lab=VSS}
T {wire estimate} 1530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l57 lab=GN}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l58 lab=VSS}
T {wire estimate} 1630 -10 0 0 0.2 0.2 {}
