v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=DIP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input pair: l 1u lowers vt for
0.65 V common mode at ss 0 C,
4 um2 a side for 2.8 mV offset
sigma} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=DIN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {matched to the inp device, two
fingers each for a common-
centroid pair} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=TAIL_FEED}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
T {tail switch, short so that
little channel charge reaches
the pair} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M4 l=7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l13 lab=TAIL_FEED}
C {devices/lab_pin.sym} 300 260 0 0 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 340 290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 340 260 0 1 {name=l16 lab=VSS}
T {always on, sets the tail near
1.4 uA at ss 0 C so that the
pair stays in weak inversion} 300 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=CLK}
C {devices/lab_pin.sym} 660 30 0 1 {name=l19 lab=DIP}
C {devices/lab_pin.sym} 660 0 0 1 {name=l20 lab=VDDA}
T {precharge of dip} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 940 0 0 0 {name=l22 lab=CLK}
C {devices/lab_pin.sym} 980 30 0 1 {name=l23 lab=DIN}
C {devices/lab_pin.sym} 980 0 0 1 {name=l24 lab=VDDA}
T {precharge of din} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l25 lab=CLKB}
C {devices/lab_pin.sym} 620 260 0 0 {name=l26 lab=CLK}
C {devices/lab_pin.sym} 660 290 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 660 260 0 1 {name=l28 lab=VSS}
T {clock complement} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 940 260 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 980 290 0 1 {name=l31 lab=CLKB}
C {devices/lab_pin.sym} 980 260 0 1 {name=l32 lab=VDDA}
T {clock complement} 940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l36 lab=VDDA}
T {tail reset to vdda while
precharging, so that every
decision starts from the same
state} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M10 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} -20 520 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 20 550 0 1 {name=l39 lab=LATCH_FEED}
C {devices/lab_pin.sym} 20 520 0 1 {name=l40 lab=VDDA}
T {always on, about 2.4 uA at ss
0 C; at a quarter of that,
latch mismatch outweighed the
first stage at 70 C} -20 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 490 0 1 {name=l41 lab=LATCH_FEED}
C {devices/lab_pin.sym} 300 520 0 0 {name=l42 lab=CLKB}
C {devices/lab_pin.sym} 340 550 0 1 {name=l43 lab=LATCH_TAIL}
C {devices/lab_pin.sym} 340 520 0 1 {name=l44 lab=VDDA}
T {latch tail switch, on the
inner node so that the long
device never switches} 300 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=M12 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 490 0 1 {name=l45 lab=LATCH_TAIL}
C {devices/lab_pin.sym} 620 520 0 0 {name=l46 lab=LATCHN}
C {devices/lab_pin.sym} 660 550 0 1 {name=l47 lab=LATCHP}
C {devices/lab_pin.sym} 660 520 0 1 {name=l48 lab=VDDA}
T {latch, l 1u for matching} 620 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=M13 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 490 0 1 {name=l49 lab=LATCH_TAIL}
C {devices/lab_pin.sym} 940 520 0 0 {name=l50 lab=LATCHP}
C {devices/lab_pin.sym} 980 550 0 1 {name=l51 lab=LATCHN}
C {devices/lab_pin.sym} 980 520 0 1 {name=l52 lab=VDDA}
T {matched to its twin} 940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M14 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l53 lab=LATCHP}
C {devices/lab_pin.sym} -20 780 0 0 {name=l54 lab=LATCHN}
C {devices/lab_pin.sym} 20 810 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l56 lab=VSS}
T {latch pull-down, l 1u for
matching} -20 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=M15 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 750 0 1 {name=l57 lab=LATCHN}
C {devices/lab_pin.sym} 300 780 0 0 {name=l58 lab=LATCHP}
C {devices/lab_pin.sym} 340 810 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 340 780 0 1 {name=l60 lab=VSS}
T {matched to its twin} 300 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=M16 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 750 0 1 {name=l61 lab=LATCHP}
C {devices/lab_pin.sym} 620 780 0 0 {name=l62 lab=DIP}
C {devices/lab_pin.sym} 660 810 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 660 780 0 1 {name=l64 lab=VSS}
T {holds latchp low until dip
falls, long for low offset} 620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=M17 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 750 0 1 {name=l65 lab=LATCHN}
C {devices/lab_pin.sym} 940 780 0 0 {name=l66 lab=DIN}
C {devices/lab_pin.sym} 980 810 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 980 780 0 1 {name=l68 lab=VSS}
T {matched to its twin} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1010 0 1 {name=l69 lab=LATCHP_INV}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l70 lab=LATCHP}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l72 lab=VSS}
T {buffer: a nor input on latchp
loads it by out's state and
gave hysteresis} 1260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1300 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l74 lab=LATCHP}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l75 lab=LATCHP_INV}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l76 lab=VDDA}
T {buffer} 1260 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l77 lab=SET}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l78 lab=LATCHP_INV}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l80 lab=VSS}
T {buffer} 1580 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l82 lab=LATCHP_INV}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l83 lab=SET}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l84 lab=VDDA}
T {buffer} 1580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1040 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1010 0 1 {name=l85 lab=LATCHN_INV}
C {devices/lab_pin.sym} 1900 1040 0 0 {name=l86 lab=LATCHN}
C {devices/lab_pin.sym} 1940 1070 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1940 1040 0 1 {name=l88 lab=VSS}
T {buffer, matched to the latchp
side} 1900 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1300 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1270 0 1 {name=l89 lab=VDDA}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l90 lab=LATCHN}
C {devices/lab_pin.sym} 1940 1330 0 1 {name=l91 lab=LATCHN_INV}
C {devices/lab_pin.sym} 1940 1300 0 1 {name=l92 lab=VDDA}
T {buffer} 1900 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1040 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1010 0 1 {name=l93 lab=RESET}
C {devices/lab_pin.sym} 2220 1040 0 0 {name=l94 lab=LATCHN_INV}
C {devices/lab_pin.sym} 2260 1070 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2260 1040 0 1 {name=l96 lab=VSS}
T {buffer} 2220 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1300 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1270 0 1 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l98 lab=LATCHN_INV}
C {devices/lab_pin.sym} 2260 1330 0 1 {name=l99 lab=RESET}
C {devices/lab_pin.sym} 2260 1300 0 1 {name=l100 lab=VDDA}
T {buffer} 2220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l101 lab=OUT}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l102 lab=RESET}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l104 lab=VSS}
T {nor latch, out holds through
precharge} -20 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l105 lab=OUT}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l106 lab=OUTB}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 340 1040 0 1 {name=l108 lab=VSS}
T {nor latch} 300 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l109 lab=VDDA}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l110 lab=RESET}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l111 lab=OUT_STACK}
C {devices/lab_pin.sym} 660 1040 0 1 {name=l112 lab=VDDA}
T {nor latch} 620 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l113 lab=OUT_STACK}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l114 lab=OUTB}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l115 lab=OUT}
C {devices/lab_pin.sym} 980 1040 0 1 {name=l116 lab=VDDA}
T {nor latch} 940 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l117 lab=OUTB}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l118 lab=SET}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l120 lab=VSS}
T {nor latch} -20 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l121 lab=OUTB}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l122 lab=OUT}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l124 lab=VSS}
T {nor latch} 300 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1300 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l126 lab=SET}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l127 lab=OUTB_STACK}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l128 lab=VDDA}
T {nor latch} 620 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l129 lab=OUTB_STACK}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l130 lab=OUT}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l131 lab=OUTB}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l132 lab=VDDA}
T {nor latch} 940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1560 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l133 lab=TRIMB0}
C {devices/lab_pin.sym} 1260 1560 0 0 {name=l134 lab=TRIM0}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1300 1560 0 1 {name=l136 lab=VSS}
T {din line driver} 1260 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1820 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1790 0 1 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 1260 1820 0 0 {name=l138 lab=TRIM0}
C {devices/lab_pin.sym} 1300 1850 0 1 {name=l139 lab=TRIMB0}
C {devices/lab_pin.sym} 1300 1820 0 1 {name=l140 lab=VDDA}
T {din line driver} 1260 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l141 lab=TRIMB1}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l142 lab=TRIM1}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1620 1560 0 1 {name=l144 lab=VSS}
T {din line driver} 1580 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l145 lab=VDDA}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l146 lab=TRIM1}
C {devices/lab_pin.sym} 1620 1850 0 1 {name=l147 lab=TRIMB1}
C {devices/lab_pin.sym} 1620 1820 0 1 {name=l148 lab=VDDA}
T {din line driver} 1580 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1560 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1530 0 1 {name=l149 lab=TRIMB2}
C {devices/lab_pin.sym} 1900 1560 0 0 {name=l150 lab=TRIM2}
C {devices/lab_pin.sym} 1940 1590 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1940 1560 0 1 {name=l152 lab=VSS}
T {din line driver} 1900 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1820 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1790 0 1 {name=l153 lab=VDDA}
C {devices/lab_pin.sym} 1900 1820 0 0 {name=l154 lab=TRIM2}
C {devices/lab_pin.sym} 1940 1850 0 1 {name=l155 lab=TRIMB2}
C {devices/lab_pin.sym} 1940 1820 0 1 {name=l156 lab=VDDA}
T {din line driver} 1900 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1560 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1530 0 1 {name=l157 lab=TRIMB3}
C {devices/lab_pin.sym} 2220 1560 0 0 {name=l158 lab=TRIM3}
C {devices/lab_pin.sym} 2260 1590 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2260 1560 0 1 {name=l160 lab=VSS}
T {din line driver} 2220 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1820 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1790 0 1 {name=l161 lab=VDDA}
C {devices/lab_pin.sym} 2220 1820 0 0 {name=l162 lab=TRIM3}
C {devices/lab_pin.sym} 2260 1850 0 1 {name=l163 lab=TRIMB3}
C {devices/lab_pin.sym} 2260 1820 0 1 {name=l164 lab=VDDA}
T {din line driver} 2220 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1560 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1530 0 1 {name=l165 lab=TRIMB4}
C {devices/lab_pin.sym} 2540 1560 0 0 {name=l166 lab=TRIM4}
C {devices/lab_pin.sym} 2580 1590 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 2580 1560 0 1 {name=l168 lab=VSS}
T {din line driver} 2540 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1820 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1790 0 1 {name=l169 lab=VDDA}
C {devices/lab_pin.sym} 2540 1820 0 0 {name=l170 lab=TRIM4}
C {devices/lab_pin.sym} 2580 1850 0 1 {name=l171 lab=TRIMB4}
C {devices/lab_pin.sym} 2580 1820 0 1 {name=l172 lab=VDDA}
T {din line driver} 2540 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1560 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 1530 0 1 {name=l173 lab=TRIMB5}
C {devices/lab_pin.sym} 2860 1560 0 0 {name=l174 lab=TRIM5}
C {devices/lab_pin.sym} 2900 1590 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 2900 1560 0 1 {name=l176 lab=VSS}
T {din line driver} 2860 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1820 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 1790 0 1 {name=l177 lab=VDDA}
C {devices/lab_pin.sym} 2860 1820 0 0 {name=l178 lab=TRIM5}
C {devices/lab_pin.sym} 2900 1850 0 1 {name=l179 lab=TRIMB5}
C {devices/lab_pin.sym} 2900 1820 0 1 {name=l180 lab=VDDA}
T {din line driver} 2860 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1560 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 1530 0 1 {name=l181 lab=CALB}
C {devices/lab_pin.sym} 3180 1560 0 0 {name=l182 lab=CAL}
C {devices/lab_pin.sym} 3220 1590 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 3220 1560 0 1 {name=l184 lab=VSS}
T {cal line driver} 3180 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1820 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 1790 0 1 {name=l185 lab=VDDA}
C {devices/lab_pin.sym} 3180 1820 0 0 {name=l186 lab=CAL}
C {devices/lab_pin.sym} 3220 1850 0 1 {name=l187 lab=CALB}
C {devices/lab_pin.sym} 3220 1820 0 1 {name=l188 lab=VDDA}
T {cal line driver} 3180 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=M48 l=0.48u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l189 lab=TRIM0}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l190 lab=DIP}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l191 lab=TRIM0}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l192 lab=VSS}
T {trim unit, l 0.48u: step 0.94 mV
at ss 0 C and 1.12 mV at ss 70 C,
range +-29 mV with the array's
wiring on dip and din} 1260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M49 l=0.48u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l193 lab=TRIM1}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l194 lab=DIP}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l195 lab=TRIM1}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l196 lab=VSS}
T {trim, 2 units} 1580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=M50 l=0.48u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 490 0 1 {name=l197 lab=TRIM2}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l198 lab=DIP}
C {devices/lab_pin.sym} 1940 550 0 1 {name=l199 lab=TRIM2}
C {devices/lab_pin.sym} 1940 520 0 1 {name=l200 lab=VSS}
T {trim, 4 units} 1900 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 520 0 0 {name=M51 l=0.48u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 490 0 1 {name=l201 lab=TRIM3}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l202 lab=DIP}
C {devices/lab_pin.sym} 2260 550 0 1 {name=l203 lab=TRIM3}
C {devices/lab_pin.sym} 2260 520 0 1 {name=l204 lab=VSS}
T {trim, 8 units} 2220 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 520 0 0 {name=M52 l=0.48u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 490 0 1 {name=l205 lab=TRIM4}
C {devices/lab_pin.sym} 2540 520 0 0 {name=l206 lab=DIP}
C {devices/lab_pin.sym} 2580 550 0 1 {name=l207 lab=TRIM4}
C {devices/lab_pin.sym} 2580 520 0 1 {name=l208 lab=VSS}
T {trim, 16 units} 2540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 520 0 0 {name=M53 l=0.48u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 490 0 1 {name=l209 lab=TRIM5}
C {devices/lab_pin.sym} 2860 520 0 0 {name=l210 lab=DIP}
C {devices/lab_pin.sym} 2900 550 0 1 {name=l211 lab=TRIM5}
C {devices/lab_pin.sym} 2900 520 0 1 {name=l212 lab=VSS}
T {trim, 32 units} 2860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=M54 l=0.48u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l213 lab=TRIMB0}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l214 lab=DIN}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l215 lab=TRIMB0}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l216 lab=VSS}
T {trim, 1 unit} 1260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M55 l=0.48u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l217 lab=TRIMB1}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l218 lab=DIN}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l219 lab=TRIMB1}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l220 lab=VSS}
T {trim, 2 units} 1580 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 780 0 0 {name=M56 l=0.48u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 750 0 1 {name=l221 lab=TRIMB2}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l222 lab=DIN}
C {devices/lab_pin.sym} 1940 810 0 1 {name=l223 lab=TRIMB2}
C {devices/lab_pin.sym} 1940 780 0 1 {name=l224 lab=VSS}
T {trim, 4 units} 1900 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 780 0 0 {name=M57 l=0.48u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 750 0 1 {name=l225 lab=TRIMB3}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l226 lab=DIN}
C {devices/lab_pin.sym} 2260 810 0 1 {name=l227 lab=TRIMB3}
C {devices/lab_pin.sym} 2260 780 0 1 {name=l228 lab=VSS}
T {trim, 8 units} 2220 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 780 0 0 {name=M58 l=0.48u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 750 0 1 {name=l229 lab=TRIMB4}
C {devices/lab_pin.sym} 2540 780 0 0 {name=l230 lab=DIN}
C {devices/lab_pin.sym} 2580 810 0 1 {name=l231 lab=TRIMB4}
C {devices/lab_pin.sym} 2580 780 0 1 {name=l232 lab=VSS}
T {trim, 16 units} 2540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 780 0 0 {name=M59 l=0.48u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 750 0 1 {name=l233 lab=TRIMB5}
C {devices/lab_pin.sym} 2860 780 0 0 {name=l234 lab=DIN}
C {devices/lab_pin.sym} 2900 810 0 1 {name=l235 lab=TRIMB5}
C {devices/lab_pin.sym} 2900 780 0 1 {name=l236 lab=VSS}
T {trim, 32 units} 2860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 520 0 0 {name=M60 l=0.48u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 490 0 1 {name=l237 lab=CALB}
C {devices/lab_pin.sym} 3180 520 0 0 {name=l238 lab=DIP}
C {devices/lab_pin.sym} 3220 550 0 1 {name=l239 lab=CALB}
C {devices/lab_pin.sym} 3220 520 0 1 {name=l240 lab=VSS}
T {cal unit on dip raises the
trip by half a step while cal
is high} 3180 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 780 0 0 {name=M61 l=0.48u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 750 0 1 {name=l241 lab=VDDA}
C {devices/lab_pin.sym} 3180 780 0 0 {name=l242 lab=DIN}
C {devices/lab_pin.sym} 3220 810 0 1 {name=l243 lab=VDDA}
C {devices/lab_pin.sym} 3220 780 0 1 {name=l244 lab=VSS}
T {dummy, never formed, balances
the cal unit} 3180 830 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=TRIM5}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=TRIM4}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=TRIM3}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=TRIM2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=TRIM1}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=TRIM0}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=CAL}
C {devices/opin.sym} -250 400 0 0 {name=p11 lab=OUT}
C {devices/iopin.sym} -250 440 0 0 {name=p12 lab=VDDA}
C {devices/iopin.sym} -250 480 0 0 {name=p13 lab=VSS}
