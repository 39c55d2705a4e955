v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=B10}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=B9}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=B8}
C {devices/iopin.sym} -400 -20 0 0 {name=p5 lab=B7}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=B6}
C {devices/iopin.sym} -400 20 0 0 {name=p7 lab=B5}
C {devices/iopin.sym} -400 40 0 0 {name=p8 lab=B4}
C {devices/iopin.sym} -400 60 0 0 {name=p9 lab=B3}
C {devices/iopin.sym} -400 80 0 0 {name=p10 lab=B2}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=B1}
C {devices/iopin.sym} -400 120 0 0 {name=p12 lab=B0}
C {devices/iopin.sym} -400 140 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C10[511:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l14 lab=TOP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l15 lab=B10}
T {512 units; each its own instance so that each draws its own mismatch} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 150 0 0 {name=CW10 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 1 {name=l16 lab=B10}
C {devices/lab_pin.sym} 0 180 0 1 {name=l17 lab=VSS}
T {bottom plate route, estimate} 30 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C9[255:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l18 lab=TOP}
C {devices/lab_pin.sym} 160 30 0 1 {name=l19 lab=B9}
T {256 units} 190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 150 0 0 {name=CW9 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 160 120 0 1 {name=l20 lab=B9}
C {devices/lab_pin.sym} 160 180 0 1 {name=l21 lab=VSS}
T {bottom plate route, estimate} 190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C8[127:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l22 lab=TOP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l23 lab=B8}
T {128 units} 350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 150 0 0 {name=CW8 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l24 lab=B8}
C {devices/lab_pin.sym} 320 180 0 1 {name=l25 lab=VSS}
T {bottom plate route, estimate} 350 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C7[63:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l26 lab=TOP}
C {devices/lab_pin.sym} 480 30 0 1 {name=l27 lab=B7}
T {64 units} 510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 150 0 0 {name=CW7 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 480 120 0 1 {name=l28 lab=B7}
C {devices/lab_pin.sym} 480 180 0 1 {name=l29 lab=VSS}
T {bottom plate route, estimate} 510 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C6[31:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l30 lab=TOP}
C {devices/lab_pin.sym} 640 30 0 1 {name=l31 lab=B6}
T {32 units} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 150 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 640 120 0 1 {name=l32 lab=B6}
C {devices/lab_pin.sym} 640 180 0 1 {name=l33 lab=VSS}
T {bottom plate route, estimate} 670 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C5[15:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l34 lab=TOP}
C {devices/lab_pin.sym} 800 30 0 1 {name=l35 lab=B5}
T {16 units} 830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 150 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 120 0 1 {name=l36 lab=B5}
C {devices/lab_pin.sym} 800 180 0 1 {name=l37 lab=VSS}
T {bottom plate route, estimate} 830 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C4[7:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l38 lab=TOP}
C {devices/lab_pin.sym} 960 30 0 1 {name=l39 lab=B4}
T {8 units} 990 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 150 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 960 120 0 1 {name=l40 lab=B4}
C {devices/lab_pin.sym} 960 180 0 1 {name=l41 lab=VSS}
T {bottom plate route, estimate} 990 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C3[3:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l42 lab=TOP}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l43 lab=B3}
T {4 units} 1150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 150 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l44 lab=B3}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l45 lab=VSS}
T {bottom plate route, estimate} 1150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C2[1:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l46 lab=TOP}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l47 lab=B2}
T {2 units} 1310 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 150 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1280 120 0 1 {name=l48 lab=B2}
C {devices/lab_pin.sym} 1280 180 0 1 {name=l49 lab=VSS}
T {bottom plate route, estimate} 1310 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l50 lab=TOP}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l51 lab=B1}
T {one unit} 1470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 150 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1440 120 0 1 {name=l52 lab=B1}
C {devices/lab_pin.sym} 1440 180 0 1 {name=l53 lab=VSS}
T {bottom plate route, estimate} 1470 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l54 lab=TOP}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l55 lab=B0}
T {dummy unit, held at vss in conversion} 1630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 150 0 0 {name=CW0 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 120 0 1 {name=l56 lab=B0}
C {devices/lab_pin.sym} 1600 180 0 1 {name=l57 lab=VSS}
T {bottom plate route, estimate} 1630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 150 0 0 {name=CWT model=cparasitic C=150f spiceprefix=X}
C {devices/lab_pin.sym} -150 120 0 1 {name=l58 lab=TOP}
C {devices/lab_pin.sym} -150 180 0 1 {name=l59 lab=VSS}
T {top plate route over the array, estimate} -120 140 0 0 0.2 0.2 {}
