v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -100 0 0 {name=p1 lab=RST_N}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=VDDA}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=T1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l6 lab=T1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=VSS}
T {divider: nine equal diodes, bulk on own source, taps at exact ninths} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 130 0 0 {name=M2 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=T2}
C {devices/lab_pin.sym} 20 160 0 1 {name=l9 lab=T1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l10 lab=T2}
C {devices/lab_pin.sym} -20 130 0 0 {name=l11 lab=T1}
T {divider element} 70 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M3 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l12 lab=T3}
C {devices/lab_pin.sym} 20 290 0 1 {name=l13 lab=T2}
C {devices/lab_pin.sym} 20 260 0 1 {name=l14 lab=T3}
C {devices/lab_pin.sym} -20 260 0 0 {name=l15 lab=T2}
T {divider element} 70 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 390 0 0 {name=M4 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 360 0 1 {name=l16 lab=T4}
C {devices/lab_pin.sym} 20 420 0 1 {name=l17 lab=T3}
C {devices/lab_pin.sym} 20 390 0 1 {name=l18 lab=T4}
C {devices/lab_pin.sym} -20 390 0 0 {name=l19 lab=T3}
T {divider element} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M5 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l20 lab=T5}
C {devices/lab_pin.sym} 20 550 0 1 {name=l21 lab=T4}
C {devices/lab_pin.sym} 20 520 0 1 {name=l22 lab=T5}
C {devices/lab_pin.sym} -20 520 0 0 {name=l23 lab=T4}
T {divider element} 70 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=M6 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l24 lab=T6}
C {devices/lab_pin.sym} 20 680 0 1 {name=l25 lab=T5}
C {devices/lab_pin.sym} 20 650 0 1 {name=l26 lab=T6}
C {devices/lab_pin.sym} -20 650 0 0 {name=l27 lab=T5}
T {divider element} 70 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M7 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l28 lab=T7}
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 lab=T6}
C {devices/lab_pin.sym} 20 780 0 1 {name=l30 lab=T7}
C {devices/lab_pin.sym} -20 780 0 0 {name=l31 lab=T6}
T {divider element} 70 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 910 0 0 {name=M8 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 880 0 1 {name=l32 lab=T8}
C {devices/lab_pin.sym} 20 940 0 1 {name=l33 lab=T7}
C {devices/lab_pin.sym} 20 910 0 1 {name=l34 lab=T8}
C {devices/lab_pin.sym} -20 910 0 0 {name=l35 lab=T7}
T {divider element} 70 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M9 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l37 lab=T8}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l38 lab=VDDA}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l39 lab=T8}
T {divider element} 70 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1170 0 0 {name=M10 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l42 lab=VDDA}
C {devices/lab_pin.sym} -20 1170 0 0 {name=l43 lab=T1}
T {balances the gate load on t1 for fast ramps} 70 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M11 l=3.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l44 lab=VDDA}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l46 lab=VDDA}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l47 lab=T2}
T {oversized: t2 leads on fast ramps, offsets comparator lag} 70 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1430 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l48 lab=DET}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l49 lab=X1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -20 1430 0 0 {name=l51 lab=T2}
T {halo threshold at 2/9 of supply; six high for nA and matching} 70 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M13 l=0.45u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l52 lab=X1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l53 lab=X2}
C {devices/lab_pin.sym} 820 0 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l55 lab=T2}
T {stack} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 130 0 0 {name=M14 l=0.45u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 100 0 1 {name=l56 lab=X2}
C {devices/lab_pin.sym} 820 160 0 1 {name=l57 lab=X3}
C {devices/lab_pin.sym} 820 130 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 780 130 0 0 {name=l59 lab=T2}
T {stack} 870 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M15 l=0.45u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l60 lab=X3}
C {devices/lab_pin.sym} 820 290 0 1 {name=l61 lab=X4}
C {devices/lab_pin.sym} 820 260 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 780 260 0 0 {name=l63 lab=T2}
T {stack} 870 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 390 0 0 {name=M16 l=0.45u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 360 0 1 {name=l64 lab=X4}
C {devices/lab_pin.sym} 820 420 0 1 {name=l65 lab=X5}
C {devices/lab_pin.sym} 820 390 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 780 390 0 0 {name=l67 lab=T2}
T {stack} 870 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M17 l=0.45u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 1 {name=l68 lab=X5}
C {devices/lab_pin.sym} 820 550 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 820 520 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 780 520 0 0 {name=l71 lab=T2}
T {stack} 870 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=M18 l=10u w=0.15u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 620 0 1 {name=l72 lab=MIR}
C {devices/lab_pin.sym} 820 680 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 820 650 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 780 650 0 0 {name=l75 lab=T1}
T {narrow long at 1/9: width shift tracks the halo shift over process} 870 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M19 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 1 {name=l76 lab=MIR}
C {devices/lab_pin.sym} 820 810 0 1 {name=l77 lab=HS}
C {devices/lab_pin.sym} 820 780 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 780 780 0 0 {name=l79 lab=T1}
T {seventh unit until det falls: about 50 mV hysteresis} 870 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 910 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 880 0 1 {name=l80 lab=HS}
C {devices/lab_pin.sym} 820 940 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 820 910 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 780 910 0 0 {name=l83 lab=N2}
T {hysteresis switch} 870 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=M21 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l84 lab=VDDA}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l85 lab=MIR}
C {devices/lab_pin.sym} 820 1040 0 1 {name=l86 lab=VDDA}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l87 lab=MIR}
T {1:1 mirror} 870 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1170 0 0 {name=M22 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1140 0 1 {name=l88 lab=VDDA}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l89 lab=DET}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l90 lab=VDDA}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l91 lab=MIR}
T {1:1 mirror} 870 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=M23 l=0.7u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l92 lab=VDDA}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l94 lab=VDDA}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l95 lab=DET}
T {lifts det with the supply while the currents are too small to} 870 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1430 0 0 {name=M24 l=0.45u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l96 lab=DET}
C {devices/lab_pin.sym} 820 1460 0 1 {name=l97 lab=XF1}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l99 lab=T2}
T {copy at twice the current, on only during reset} 870 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M25 l=0.45u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l100 lab=XF1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l101 lab=XF2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l103 lab=T2}
T {stack} 1670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 130 0 0 {name=M26 l=0.45u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l104 lab=XF2}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l105 lab=XF3}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1580 130 0 0 {name=l107 lab=T2}
T {stack} 1670 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M27 l=0.45u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l108 lab=XF3}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l109 lab=XF4}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l111 lab=T2}
T {stack} 1670 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 390 0 0 {name=M28 l=0.45u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 360 0 1 {name=l112 lab=XF4}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l113 lab=XF5}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1580 390 0 0 {name=l115 lab=T2}
T {stack} 1670 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M29 l=0.45u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l116 lab=XF5}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l117 lab=FX}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l119 lab=T2}
T {stack} 1670 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 650 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l120 lab=FX}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l123 lab=RSTB}
T {copy switch} 1670 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M31 l=10u w=0.15u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l124 lab=MIRF}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l125 lab=FY}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l127 lab=T1}
T {same 7:1 ratio as the main comparator} 1670 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 910 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l128 lab=FY}
C {devices/lab_pin.sym} 1620 940 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 1580 910 0 0 {name=l131 lab=RSTB}
T {copy switch} 1670 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=M33 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l132 lab=VDDA}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l133 lab=MIRF}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l134 lab=VDDA}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l135 lab=MIRF}
T {copy mirror} 1670 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1170 0 0 {name=M34 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1140 0 1 {name=l136 lab=VDDA}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l137 lab=PF}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l138 lab=VDDA}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l139 lab=MIRF}
T {copy mirror} 1670 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l140 lab=PF}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l141 lab=DET}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l142 lab=VDDA}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l143 lab=RST_N}
T {opens first, so det never sees the copy pull-up alone} 1670 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1430 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l144 lab=VDDA}
C {devices/lab_pin.sym} 1620 1460 0 1 {name=l145 lab=RSTB}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l146 lab=VDDA}
C {devices/lab_pin.sym} 1580 1430 0 0 {name=l147 lab=RST_N}
T {rstb inverter} 1670 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M37 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l148 lab=RSTB}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l151 lab=RST_N}
T {slow fall keeps the copy pull-downs on a little longer} 2470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 130 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l152 lab=VDDA}
C {devices/lab_pin.sym} 2420 160 0 1 {name=l153 lab=N1}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l154 lab=VDDA}
C {devices/lab_pin.sym} 2380 130 0 0 {name=l155 lab=DET}
T {minimum size: det carries a few nA} 2470 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l156 lab=N1}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l159 lab=DET}
T {minimum size: det carries a few nA} 2470 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 390 0 0 {name=M40 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 360 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 2420 420 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 2420 390 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 2380 390 0 0 {name=l163 lab=N1}
T {holds n1 low on a dead supply} 2470 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l164 lab=VDDA}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l165 lab=N2}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l166 lab=VDDA}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l167 lab=N1}
T {closes the hysteresis loop} 2470 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 650 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 620 0 1 {name=l168 lab=N2}
C {devices/lab_pin.sym} 2420 680 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 2380 650 0 0 {name=l171 lab=N1}
T {closes the hysteresis loop} 2470 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=M43 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l172 lab=VDDA}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l173 lab=DLY}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l174 lab=VDDA}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l175 lab=N1}
T {reasserts reset quickly} 2470 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 910 0 0 {name=M44 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 880 0 1 {name=l176 lab=DLY}
C {devices/lab_pin.sym} 2420 940 0 1 {name=l177 lab=DG}
C {devices/lab_pin.sym} 2420 910 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 2380 910 0 0 {name=l179 lab=N1}
T {weak pull-down sets the delay} 2470 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1040 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1010 0 1 {name=l180 lab=DG}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 2420 1040 0 1 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l183 lab=T6}
T {halo threshold on 2/3 of supply: no release below about 0.6 V} 2470 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1170 0 0 {name=M46 l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1140 0 1 {name=l184 lab=VDDA}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l185 lab=VDDA}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l186 lab=VDDA}
C {devices/lab_pin.sym} 2380 1170 0 0 {name=l187 lab=DLY}
T {delay capacitor, to vdda so dly rises with the supply} 2470 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1300 0 0 {name=M47 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l188 lab=VDDA}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l189 lab=SP}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l190 lab=VDDA}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l191 lab=DLY}
T {schmitt trigger} 2470 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1430 0 0 {name=M48 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=l192 lab=SP}
C {devices/lab_pin.sym} 2420 1460 0 1 {name=l193 lab=RST_N}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l194 lab=VDDA}
C {devices/lab_pin.sym} 2380 1430 0 0 {name=l195 lab=DLY}
T {schmitt trigger} 2470 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M49 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l196 lab=SN}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l199 lab=DLY}
T {schmitt trigger} 3270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 130 0 0 {name=M50 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l200 lab=RST_N}
C {devices/lab_pin.sym} 3220 160 0 1 {name=l201 lab=SN}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 3180 130 0 0 {name=l203 lab=DLY}
T {schmitt trigger} 3270 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 260 0 0 {name=M51 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l204 lab=SP}
C {devices/lab_pin.sym} 3220 290 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 3220 260 0 1 {name=l206 lab=VDDA}
C {devices/lab_pin.sym} 3180 260 0 0 {name=l207 lab=RST_N}
T {weak feedback: small hysteresis, soft switching} 3270 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 390 0 0 {name=M52 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 360 0 1 {name=l208 lab=VDDA}
C {devices/lab_pin.sym} 3220 420 0 1 {name=l209 lab=SN}
C {devices/lab_pin.sym} 3220 390 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 3180 390 0 0 {name=l211 lab=RST_N}
T {weak feedback: small hysteresis, soft switching} 3270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 520 0 0 {name=M53 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 490 0 1 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 3220 550 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 3220 520 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 3180 520 0 0 {name=l215 lab=RST_N}
T {keeps rst_n low on a dead supply} 3270 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4000 -30 0 1 {name=l216 lab=DET}
C {devices/lab_pin.sym} 4000 30 0 1 {name=l217 lab=VSS}
T {wire estimate} 4040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 130 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4000 100 0 1 {name=l218 lab=MIR}
C {devices/lab_pin.sym} 4000 160 0 1 {name=l219 lab=VSS}
T {wire estimate} 4040 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 260 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4000 230 0 1 {name=l220 lab=T1}
C {devices/lab_pin.sym} 4000 290 0 1 {name=l221 lab=VSS}
T {wire estimate} 4040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 390 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4000 360 0 1 {name=l222 lab=T2}
C {devices/lab_pin.sym} 4000 420 0 1 {name=l223 lab=VSS}
T {wire estimate} 4040 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 520 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 4000 490 0 1 {name=l224 lab=N1}
C {devices/lab_pin.sym} 4000 550 0 1 {name=l225 lab=VSS}
T {wire estimate} 4040 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 650 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4000 620 0 1 {name=l226 lab=N2}
C {devices/lab_pin.sym} 4000 680 0 1 {name=l227 lab=VSS}
T {wire estimate} 4040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 780 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4000 750 0 1 {name=l228 lab=HS}
C {devices/lab_pin.sym} 4000 810 0 1 {name=l229 lab=VSS}
T {wire estimate} 4040 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 910 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4000 880 0 1 {name=l230 lab=DLY}
C {devices/lab_pin.sym} 4000 940 0 1 {name=l231 lab=VSS}
T {wire estimate} 4040 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1040 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 4000 1010 0 1 {name=l232 lab=RST_N}
C {devices/lab_pin.sym} 4000 1070 0 1 {name=l233 lab=VSS}
T {wire estimate} 4040 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1170 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4000 1140 0 1 {name=l234 lab=MIRF}
C {devices/lab_pin.sym} 4000 1200 0 1 {name=l235 lab=VSS}
T {wire estimate} 4040 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1300 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4000 1270 0 1 {name=l236 lab=PF}
C {devices/lab_pin.sym} 4000 1330 0 1 {name=l237 lab=VSS}
T {wire estimate} 4040 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1430 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4000 1400 0 1 {name=l238 lab=FX}
C {devices/lab_pin.sym} 4000 1460 0 1 {name=l239 lab=VSS}
T {wire estimate} 4040 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1560 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4000 1530 0 1 {name=l240 lab=FY}
C {devices/lab_pin.sym} 4000 1590 0 1 {name=l241 lab=VSS}
T {wire estimate} 4040 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1690 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 4000 1660 0 1 {name=l242 lab=RSTB}
C {devices/lab_pin.sym} 4000 1720 0 1 {name=l243 lab=VSS}
T {wire estimate} 4040 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1820 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 4000 1790 0 1 {name=l244 lab=SP}
C {devices/lab_pin.sym} 4000 1850 0 1 {name=l245 lab=VSS}
T {wire estimate} 4040 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1950 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 4000 1920 0 1 {name=l246 lab=SN}
C {devices/lab_pin.sym} 4000 1980 0 1 {name=l247 lab=VSS}
T {wire estimate} 4040 1940 0 0 0.2 0.2 {}
