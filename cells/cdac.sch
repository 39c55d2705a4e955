v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 2480 -100 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 140 0 1 {name=p2 lab=B10}
C {devices/iopin.sym} -400 180 0 1 {name=p3 lab=B9}
C {devices/iopin.sym} -400 220 0 1 {name=p4 lab=B8}
C {devices/iopin.sym} -400 260 0 1 {name=p5 lab=B7}
C {devices/iopin.sym} -400 300 0 1 {name=p6 lab=B6}
C {devices/iopin.sym} -400 340 0 1 {name=p7 lab=B5}
C {devices/iopin.sym} -400 380 0 1 {name=p8 lab=B4}
C {devices/iopin.sym} -400 420 0 1 {name=p9 lab=B3}
C {devices/iopin.sym} -400 460 0 1 {name=p10 lab=B2}
C {devices/iopin.sym} -400 500 0 1 {name=p11 lab=B1}
C {devices/iopin.sym} -400 540 0 1 {name=p12 lab=B0}
C {devices/iopin.sym} -400 600 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C10[511:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 60 70 0 0 {name=CW10 model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 0 0 0 {name=C9[255:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 280 70 0 0 {name=CW9 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 0 0 0 {name=C8[127:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 70 0 0 {name=CW8 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=C7[63:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 70 0 0 {name=CW7 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C6[31:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 940 70 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C5[15:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1160 70 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=C4[7:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1380 70 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1540 0 0 0 {name=C3[3:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1600 70 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=C2[1:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1820 70 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1980 0 0 0 {name=C1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2040 70 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=C0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2260 70 0 0 {name=CW0 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -150 0 0 0 {name=CWT model=cparasitic C=150f spiceprefix=X}
N -150 -100 2480 -100 {}
N 0 -30 0 -100 {}
N 0 30 0 140 {}
N 0 140 -400 140 {}
N 0 40 60 40 {}
N 220 -30 220 -100 {}
N 220 30 220 180 {}
N 220 180 -400 180 {}
N 220 40 280 40 {}
N 440 -30 440 -100 {}
N 440 30 440 220 {}
N 440 220 -400 220 {}
N 440 40 500 40 {}
N 660 -30 660 -100 {}
N 660 30 660 260 {}
N 660 260 -400 260 {}
N 660 40 720 40 {}
N 880 -30 880 -100 {}
N 880 30 880 300 {}
N 880 300 -400 300 {}
N 880 40 940 40 {}
N 1100 -30 1100 -100 {}
N 1100 30 1100 340 {}
N 1100 340 -400 340 {}
N 1100 40 1160 40 {}
N 1320 -30 1320 -100 {}
N 1320 30 1320 380 {}
N 1320 380 -400 380 {}
N 1320 40 1380 40 {}
N 1540 -30 1540 -100 {}
N 1540 30 1540 420 {}
N 1540 420 -400 420 {}
N 1540 40 1600 40 {}
N 1760 -30 1760 -100 {}
N 1760 30 1760 460 {}
N 1760 460 -400 460 {}
N 1760 40 1820 40 {}
N 1980 -30 1980 -100 {}
N 1980 30 1980 500 {}
N 1980 500 -400 500 {}
N 1980 40 2040 40 {}
N 2200 -30 2200 -100 {}
N 2200 30 2200 540 {}
N 2200 540 -400 540 {}
N 2200 40 2260 40 {}
N -150 -30 -150 -100 {}
N -400 600 -340 600 {}
C {devices/lab_pin.sym} 60 100 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 280 100 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 500 100 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 940 100 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 1160 100 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 2040 100 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 2260 100 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -150 30 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} -340 600 0 1 {name=l13 lab=VSS}
T {512 units; each its own instance so that each draws its own mismatch} -150 -190 0 0 0.2 0.2 {}
T {bottom plate route, estimate} 65 112 0 0 0.2 0.2 {}
T {256 units} 200 -150 0 0 0.2 0.2 {}
T {bottom plate route, estimate} 285 112 0 0 0.2 0.2 {}
T {128 units} 420 -150 0 0 0.2 0.2 {}
T {bottom plate route, estimate} 505 112 0 0 0.2 0.2 {}
T {64 units} 640 -150 0 0 0.2 0.2 {}
T {bottom plate route, estimate} 725 112 0 0 0.2 0.2 {}
T {32 units} 860 -150 0 0 0.2 0.2 {}
T {bottom plate route, estimate} 945 112 0 0 0.2 0.2 {}
T {16 units} 1080 -150 0 0 0.2 0.2 {}
T {bottom plate route, estimate} 1165 112 0 0 0.2 0.2 {}
T {8 units} 1300 -150 0 0 0.2 0.2 {}
T {bottom plate route, estimate} 1385 112 0 0 0.2 0.2 {}
T {4 units} 1520 -150 0 0 0.2 0.2 {}
T {bottom plate route, estimate} 1605 112 0 0 0.2 0.2 {}
T {2 units} 1740 -150 0 0 0.2 0.2 {}
T {bottom plate route, estimate} 1825 112 0 0 0.2 0.2 {}
T {one unit} 1960 -150 0 0 0.2 0.2 {}
T {bottom plate route, estimate} 2045 112 0 0 0.2 0.2 {}
T {dummy unit, held at vss in conversion} 2180 -150 0 0 0.2 0.2 {}
T {bottom plate route, estimate} 2265 112 0 0 0.2 0.2 {}
T {top plate route over the array, estimate} -330 50 0 0 0.2 0.2 {}
