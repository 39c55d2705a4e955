v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 940 0 0 0 {name=p1 lab=BP}
C {devices/ipin.sym} -900 -270 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -900 0 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 600 -240 0 1 {name=p4 lab=VREF}
C {devices/iopin.sym} -900 -340 0 1 {name=p5 lab=VDDA}
C {devices/iopin.sym} -900 340 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 80 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -120 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 120 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -80 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 120 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -120 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 110 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 380 170 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
N -900 -340 860 -340 {}
N -900 340 860 340 {}
N -580 -150 -580 -340 {}
N -580 150 -580 340 {}
N -580 -120 -560 -120 {}
N -560 -120 -560 -150 {}
N -560 -150 -580 -150 {}
N -580 120 -560 120 {}
N -560 120 -560 150 {}
N -560 150 -580 150 {}
N -620 -120 -620 120 {}
N -580 -90 -580 90 {}
N -900 0 -620 0 {}
N -280 -230 -280 -340 {}
N -280 -200 -260 -200 {}
N -260 -200 -260 -230 {}
N -260 -230 -280 -230 {}
N -140 -230 -140 -340 {}
N -140 -200 -120 -200 {}
N -120 -200 -120 -230 {}
N -120 -230 -140 -230 {}
N -280 230 -280 340 {}
N -280 -170 -280 50 {}
N -140 -170 -140 -140 {}
N -140 -140 -280 -140 {}
N -280 110 -280 170 {}
N -280 80 -260 80 {}
N -260 80 -260 230 {}
N -260 230 -280 230 {}
N -280 200 -260 200 {}
N -320 -200 -320 80 {}
N -900 -270 120 -270 {}
N 120 -270 120 120 {}
N 120 120 140 120 {}
N -340 -270 -340 -200 {}
N -340 -200 -320 -200 {}
N -660 0 -660 200 {}
N -660 200 -320 200 {}
N -360 200 -360 -250 {}
N -360 -250 -180 -250 {}
N -180 -250 -180 -200 {}
N 180 -230 180 -340 {}
N 180 150 180 340 {}
N 320 150 320 340 {}
N 180 120 200 120 {}
N 200 120 200 150 {}
N 200 150 180 150 {}
N 320 120 340 120 {}
N 340 120 340 150 {}
N 340 150 320 150 {}
N 180 -170 180 -110 {}
N 180 -80 200 -80 {}
N 200 -80 200 -230 {}
N 200 -230 180 -230 {}
N 180 -200 200 -200 {}
N 180 -50 180 90 {}
N 320 90 320 60 {}
N 320 60 180 60 {}
N 120 -200 140 -200 {}
N -580 0 260 0 {}
N 260 0 260 120 {}
N 260 120 280 120 {}
N 60 0 60 -80 {}
N 60 -80 140 -80 {}
N 660 -90 660 90 {}
N 660 150 660 340 {}
N 660 120 680 120 {}
N 680 120 680 150 {}
N 680 150 660 150 {}
N 660 -120 680 -120 {}
N 680 -120 680 -340 {}
N 660 -150 660 -240 {}
N 660 -240 600 -240 {}
N -280 -20 520 -20 {}
N 520 -20 520 -120 {}
N 520 -120 620 -120 {}
N 180 40 520 40 {}
N 520 40 520 120 {}
N 520 120 620 120 {}
N 440 -20 440 80 {}
N 440 140 440 340 {}
N 380 40 380 140 {}
N 380 200 380 340 {}
N 660 0 940 0 {}
C {devices/lab_wire.sym} -280 140 1 0 {name=l1 lab=X1}
C {devices/lab_wire.sym} 180 -140 1 0 {name=l2 lab=X2}
C {devices/lab_wire.sym} 0 0 0 0 {name=l3 lab=ENB}
C {devices/lab_wire.sym} 460 -20 0 0 {name=l4 lab=GP}
C {devices/lab_wire.sym} 460 40 0 0 {name=l5 lab=GN}
T {en inverter} -660 -250 0 0 0.2 0.2 {}
T {nand2: pmos gate low only while en and d} -380 -300 0 0 0.2 0.2 {}
T {nor2: nmos gate high only while en and not d} 100 -300 0 0 0.2 0.2 {}
T {output pair} 560 -300 0 0 0.2 0.2 {}
T {3 kohm from 0.8 V at ss 0 C: the 3.2 pF msb plate settles in 500 ns with margin} 740 -130 0 0 0.2 0.2 {}
T {one size for every bit} 740 110 0 0 0.2 0.2 {}
T {wire estimate} 460 150 0 0 0.2 0.2 {}
T {wire estimate} 280 230 0 0 0.2 0.2 {}
