v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} 3000 160 0 0 {name=p1 lab=RST_N}
C {devices/iopin.sym} -900 -160 0 1 {name=p2 lab=VDDA}
C {devices/iopin.sym} -900 900 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 740 0 0 {name=M1 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 640 0 0 {name=M2 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 540 0 0 {name=M3 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 440 0 0 {name=M4 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 340 0 0 {name=M5 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 240 0 0 {name=M6 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 140 0 0 {name=M7 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 40 0 0 {name=M8 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -60 0 0 {name=M9 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 690 0 0 {name=M10 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 590 0 0 {name=M11 l=3.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=M13 l=0.45u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 400 0 0 {name=M14 l=0.45u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 500 0 0 {name=M15 l=0.45u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 600 0 0 {name=M16 l=0.45u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 700 0 0 {name=M17 l=0.45u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=M18 l=10u w=0.15u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 300 0 1 {name=M19 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 440 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 1 {name=M21 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M22 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 60 0 0 {name=M23 l=0.9u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 200 0 0 {name=M24 l=0.45u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 300 0 0 {name=M25 l=0.45u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 400 0 0 {name=M26 l=0.45u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 500 0 0 {name=M27 l=0.45u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 600 0 0 {name=M28 l=0.45u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 700 0 0 {name=M29 l=0.45u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 800 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 300 0 0 {name=M31 l=10u w=0.15u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 440 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 1 {name=M33 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 0 0 0 {name=M34 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 220 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 100 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 360 0 0 {name=M37 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 460 0 0 {name=M40 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 60 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 300 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 60 0 0 {name=M43 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 300 0 0 {name=M44 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 440 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2210 560 0 0 {name=M46 l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 40 0 0 {name=M47 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 160 0 0 {name=M48 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 420 0 0 {name=M49 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M50 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 130 0 0 {name=M51 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 330 0 0 {name=M52 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 500 0 0 {name=M53 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 330 150 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 160 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -320 760 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -480 650 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1540 560 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1850 230 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -200 410 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2130 690 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2830 330 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 940 200 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1310 100 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 750 790 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 940 410 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3040 300 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2500 130 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2500 390 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
N -900 -160 2940 -160 {}
N -900 900 2940 900 {}
N -580 -60 -560 -60 {}
N -560 -60 -560 -90 {}
N -560 -90 -580 -90 {}
N -620 -60 -620 -15 {}
N -620 -15 -580 -15 {}
N -580 40 -560 40 {}
N -560 40 -560 10 {}
N -560 10 -580 10 {}
N -620 40 -620 85 {}
N -620 85 -580 85 {}
N -580 140 -560 140 {}
N -560 140 -560 110 {}
N -560 110 -580 110 {}
N -620 140 -620 185 {}
N -620 185 -580 185 {}
N -580 240 -560 240 {}
N -560 240 -560 210 {}
N -560 210 -580 210 {}
N -620 240 -620 285 {}
N -620 285 -580 285 {}
N -580 340 -560 340 {}
N -560 340 -560 310 {}
N -560 310 -580 310 {}
N -620 340 -620 385 {}
N -620 385 -580 385 {}
N -580 440 -560 440 {}
N -560 440 -560 410 {}
N -560 410 -580 410 {}
N -620 440 -620 485 {}
N -620 485 -580 485 {}
N -580 540 -560 540 {}
N -560 540 -560 510 {}
N -560 510 -580 510 {}
N -620 540 -620 585 {}
N -620 585 -580 585 {}
N -580 640 -560 640 {}
N -560 640 -560 610 {}
N -560 610 -580 610 {}
N -620 640 -620 685 {}
N -620 685 -580 685 {}
N -580 740 -560 740 {}
N -560 740 -560 710 {}
N -560 710 -580 710 {}
N -620 740 -620 785 {}
N -620 785 -580 785 {}
N -580 -90 -580 -160 {}
N -580 770 -580 900 {}
N -580 670 -580 710 {}
N -580 570 -580 610 {}
N -580 470 -580 510 {}
N -580 370 -580 410 {}
N -580 270 -580 310 {}
N -580 170 -580 210 {}
N -580 70 -580 110 {}
N -580 -30 -580 10 {}
N -380 620 -360 620 {}
N -360 620 -360 560 {}
N -360 560 -380 560 {}
N -380 590 -360 590 {}
N -380 560 -380 -160 {}
N -580 590 -420 590 {}
N -230 720 -210 720 {}
N -210 720 -210 660 {}
N -210 660 -230 660 {}
N -230 690 -210 690 {}
N -230 660 -230 -160 {}
N -580 690 -270 690 {}
N -320 690 -320 730 {}
N -480 590 -480 620 {}
N 80 -30 80 -160 {}
N 240 -30 240 -160 {}
N 80 0 60 0 {}
N 60 0 60 -30 {}
N 60 -30 80 -30 {}
N 240 0 260 0 {}
N 260 0 260 -30 {}
N 260 -30 240 -30 {}
N 120 0 200 0 {}
N 80 30 80 60 {}
N 80 60 160 60 {}
N 160 60 160 0 {}
N 80 30 80 270 {}
N 80 330 80 900 {}
N 80 300 100 300 {}
N 100 300 100 330 {}
N 100 330 80 330 {}
N -80 270 -80 200 {}
N -80 200 80 200 {}
N -40 300 40 300 {}
N -80 330 -80 410 {}
N -80 470 -80 900 {}
N -80 440 -60 440 {}
N -60 440 -60 470 {}
N -60 470 -80 470 {}
N -80 380 -200 380 {}
N 80 130 0 130 {}
N 240 230 240 270 {}
N 240 330 240 370 {}
N 240 430 240 470 {}
N 240 530 240 570 {}
N 240 630 240 670 {}
N 200 200 200 700 {}
N 200 150 200 200 {}
N 240 200 260 200 {}
N 260 200 260 730 {}
N 260 730 240 730 {}
N 240 300 260 300 {}
N 240 400 260 400 {}
N 240 500 260 500 {}
N 240 600 260 600 {}
N 240 700 260 700 {}
N 240 730 240 900 {}
N 240 30 240 170 {}
N 400 30 440 30 {}
N 400 90 440 90 {}
N 400 60 470 60 {}
N 240 60 360 60 {}
N 830 230 830 270 {}
N 830 330 830 370 {}
N 830 430 830 470 {}
N 830 530 830 570 {}
N 830 630 830 670 {}
N 790 200 790 700 {}
N 790 150 790 200 {}
N 830 730 830 770 {}
N 830 200 850 200 {}
N 850 200 850 830 {}
N 850 830 830 830 {}
N 830 300 850 300 {}
N 830 400 850 400 {}
N 830 500 850 500 {}
N 830 600 850 600 {}
N 830 700 850 700 {}
N 830 800 850 800 {}
N 830 830 830 900 {}
N 240 120 830 120 {}
N 830 120 830 170 {}
N 830 760 750 760 {}
N 1030 -30 1030 -160 {}
N 1190 -30 1190 -160 {}
N 1030 0 1010 0 {}
N 1010 0 1010 -30 {}
N 1010 -30 1030 -30 {}
N 1190 0 1210 0 {}
N 1210 0 1210 -30 {}
N 1210 -30 1190 -30 {}
N 1070 0 1150 0 {}
N 1030 30 1030 60 {}
N 1030 60 1110 60 {}
N 1110 60 1110 0 {}
N 1030 30 1030 270 {}
N 1030 330 1030 410 {}
N 1030 300 1050 300 {}
N 1050 300 1050 470 {}
N 1050 470 1030 470 {}
N 1030 440 1050 440 {}
N 1030 470 1030 900 {}
N 1030 380 940 380 {}
N 1030 170 940 170 {}
N 1190 30 1190 190 {}
N 1190 60 1310 60 {}
N 1310 60 1310 70 {}
N 1190 250 1190 280 {}
N 1190 280 1250 280 {}
N 1250 280 1250 120 {}
N 830 120 1250 120 {}
N 1520 30 1520 -160 {}
N 1520 330 1520 900 {}
N 1520 60 1540 60 {}
N 1540 60 1540 30 {}
N 1540 30 1520 30 {}
N 1520 300 1540 300 {}
N 1540 300 1540 330 {}
N 1540 330 1520 330 {}
N 1480 60 1480 300 {}
N 1520 90 1520 270 {}
N 1250 120 1480 120 {}
N 1770 30 1770 -160 {}
N 1770 330 1770 900 {}
N 1770 60 1790 60 {}
N 1790 60 1790 30 {}
N 1790 30 1770 30 {}
N 1770 300 1790 300 {}
N 1790 300 1790 330 {}
N 1790 330 1770 330 {}
N 1730 60 1730 300 {}
N 1770 90 1770 270 {}
N 1520 180 1730 180 {}
N 1660 430 1680 430 {}
N 1680 430 1680 490 {}
N 1680 490 1660 490 {}
N 1660 460 1680 460 {}
N 1660 490 1660 900 {}
N 1620 180 1620 460 {}
N 1620 460 1620 530 {}
N 1620 530 1540 530 {}
N 1770 200 1850 200 {}
N 2070 30 2070 -160 {}
N 2070 60 2090 60 {}
N 2090 60 2090 30 {}
N 2090 30 2070 30 {}
N 2070 90 2070 270 {}
N 2070 330 2070 410 {}
N 2070 470 2070 900 {}
N 2070 300 2090 300 {}
N 2090 300 2090 470 {}
N 2090 470 2070 470 {}
N 2070 440 2090 440 {}
N 2030 60 2030 300 {}
N 1730 180 2030 180 {}
N 2230 590 2250 590 {}
N 2250 590 2250 530 {}
N 2250 530 2230 530 {}
N 2230 560 2250 560 {}
N 2230 530 2230 -160 {}
N 2420 10 2420 -160 {}
N 2420 450 2420 900 {}
N 2420 70 2420 130 {}
N 2420 190 2420 270 {}
N 2420 330 2420 390 {}
N 2420 160 2440 160 {}
N 2440 160 2440 10 {}
N 2440 10 2420 10 {}
N 2420 40 2440 40 {}
N 2420 300 2440 300 {}
N 2440 300 2440 450 {}
N 2440 450 2420 450 {}
N 2420 420 2440 420 {}
N 2380 40 2380 420 {}
N 2070 180 2380 180 {}
N 2190 180 2190 560 {}
N 2190 560 2190 640 {}
N 2190 640 2130 640 {}
N 2130 640 2130 660 {}
N 2420 100 2620 100 {}
N 2420 360 2620 360 {}
N 2580 130 2560 130 {}
N 2560 130 2560 330 {}
N 2560 330 2580 330 {}
N 2420 230 2560 230 {}
N 2780 470 2800 470 {}
N 2800 470 2800 530 {}
N 2800 530 2780 530 {}
N 2780 500 2800 500 {}
N 2780 530 2780 900 {}
N 2560 230 2740 230 {}
N 2740 230 2740 500 {}
N 2940 70 2940 -160 {}
N 2940 390 2940 900 {}
N 2940 100 2960 100 {}
N 2960 100 2960 70 {}
N 2960 70 2940 70 {}
N 2940 360 2960 360 {}
N 2960 360 2960 390 {}
N 2960 390 2940 390 {}
N 2900 100 2900 360 {}
N 2940 130 2940 330 {}
N 2740 230 2900 230 {}
N 2940 270 3040 270 {}
N 2830 230 2830 300 {}
N 2900 160 3000 160 {}
C {devices/lab_wire.sym} -580 690 1 1 {name=l1 lab=T1}
C {devices/lab_wire.sym} -580 590 1 1 {name=l2 lab=T2}
C {devices/lab_wire.sym} -580 490 1 1 {name=l3 lab=T3}
C {devices/lab_wire.sym} -580 390 1 1 {name=l4 lab=T4}
C {devices/lab_wire.sym} -580 290 1 1 {name=l5 lab=T5}
C {devices/lab_wire.sym} -580 190 1 1 {name=l6 lab=T6}
C {devices/lab_wire.sym} -580 90 1 1 {name=l7 lab=T7}
C {devices/lab_wire.sym} -580 -10 1 1 {name=l8 lab=T8}
C {devices/lab_pin.sym} -320 790 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} -480 680 0 1 {name=l10 lab=VSS}
C {devices/lab_wire.sym} 80 100 1 1 {name=l11 lab=MIR}
C {devices/lab_wire.sym} 0 300 0 0 {name=l12 lab=T1}
C {devices/lab_pin.sym} -80 300 0 0 {name=l13 lab=VSS}
C {devices/lab_wire.sym} -80 370 1 1 {name=l14 lab=HS}
C {devices/lab_pin.sym} -120 440 0 0 {name=l15 lab=N2}
C {devices/lab_pin.sym} -200 440 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 0 190 0 1 {name=l17 lab=VSS}
C {devices/lab_wire.sym} 240 250 1 1 {name=l18 lab=X1}
C {devices/lab_wire.sym} 240 350 1 1 {name=l19 lab=X2}
C {devices/lab_wire.sym} 240 450 1 1 {name=l20 lab=X3}
C {devices/lab_wire.sym} 240 550 1 1 {name=l21 lab=X4}
C {devices/lab_wire.sym} 240 650 1 1 {name=l22 lab=X5}
C {devices/lab_pin.sym} 200 150 0 0 {name=l23 lab=T2}
C {devices/lab_wire.sym} 240 100 1 1 {name=l24 lab=DET}
C {devices/lab_pin.sym} 330 180 0 1 {name=l25 lab=VSS}
C {devices/lab_wire.sym} 830 250 1 1 {name=l26 lab=XF1}
C {devices/lab_wire.sym} 830 350 1 1 {name=l27 lab=XF2}
C {devices/lab_wire.sym} 830 450 1 1 {name=l28 lab=XF3}
C {devices/lab_wire.sym} 830 550 1 1 {name=l29 lab=XF4}
C {devices/lab_wire.sym} 830 650 1 1 {name=l30 lab=XF5}
C {devices/lab_pin.sym} 790 150 0 0 {name=l31 lab=T2}
C {devices/lab_wire.sym} 830 750 1 1 {name=l32 lab=FX}
C {devices/lab_pin.sym} 790 800 0 0 {name=l33 lab=RSTB}
C {devices/lab_pin.sym} 750 820 0 1 {name=l34 lab=VSS}
C {devices/lab_wire.sym} 1030 240 1 1 {name=l35 lab=MIRF}
C {devices/lab_wire.sym} 1030 370 1 1 {name=l36 lab=FY}
C {devices/lab_pin.sym} 990 300 0 0 {name=l37 lab=T1}
C {devices/lab_pin.sym} 990 440 0 0 {name=l38 lab=RSTB}
C {devices/lab_pin.sym} 940 440 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 940 230 0 1 {name=l40 lab=VSS}
C {devices/lab_wire.sym} 1190 150 1 1 {name=l41 lab=PF}
C {devices/lab_pin.sym} 1150 220 0 0 {name=l42 lab=RST_N}
C {devices/lab_pin.sym} 1190 220 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 1310 130 0 1 {name=l44 lab=VSS}
C {devices/lab_wire.sym} 1620 180 0 0 {name=l45 lab=N1}
C {devices/lab_wire.sym} 1770 230 1 1 {name=l46 lab=N2}
C {devices/lab_pin.sym} 1540 590 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1850 260 0 1 {name=l48 lab=VSS}
C {devices/lab_wire.sym} 2070 370 1 1 {name=l49 lab=DG}
C {devices/lab_pin.sym} 2030 440 0 0 {name=l50 lab=T6}
C {devices/lab_wire.sym} 2070 130 1 1 {name=l51 lab=DLY}
C {devices/lab_wire.sym} 2420 100 1 1 {name=l52 lab=SP}
C {devices/lab_wire.sym} 2420 360 1 1 {name=l53 lab=SN}
C {devices/lab_pin.sym} 2130 720 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2620 160 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l56 lab=VDDA}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l58 lab=VSS}
C {devices/lab_wire.sym} 2500 230 0 0 {name=l59 lab=RST_N}
C {devices/lab_wire.sym} 2940 280 1 1 {name=l60 lab=RSTB}
C {devices/lab_pin.sym} 3040 330 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 2830 360 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2500 160 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2500 420 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 440 30 0 1 {name=l65 lab=DET}
C {devices/lab_pin.sym} 440 90 0 1 {name=l66 lab=DET}
C {devices/lab_pin.sym} 470 60 0 1 {name=l67 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1250 0 0 {name=M54 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 1250 0 0 {name=M55 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 1250 0 0 {name=M56 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1250 0 0 {name=M57 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1250 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1250 0 0 {name=M59 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1250 0 0 {name=M60 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1250 0 0 {name=M61 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1250 0 0 {name=M62 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1250 0 0 {name=M63 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=M64 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2060 1250 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2320 1250 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -780 1220 0 1 {name=l68 lab=VDDA}
C {devices/lab_pin.sym} -820 1250 0 0 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} -780 1280 0 1 {name=l70 lab=HOLD}
C {devices/lab_pin.sym} -780 1250 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} -520 1220 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} -560 1250 0 0 {name=l73 lab=HOLD}
C {devices/lab_pin.sym} -520 1280 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} -520 1250 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} -260 1280 0 1 {name=l76 lab=CLR}
C {devices/lab_pin.sym} -300 1250 0 0 {name=l77 lab=VDDA}
C {devices/lab_pin.sym} -260 1220 0 1 {name=l78 lab=HOLD}
C {devices/lab_pin.sym} -260 1250 0 1 {name=l79 lab=HOLD}
C {devices/lab_pin.sym} 0 1220 0 1 {name=l80 lab=CLR}
C {devices/lab_pin.sym} -40 1250 0 0 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 260 1220 0 1 {name=l84 lab=CLR}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l85 lab=CLR}
C {devices/lab_pin.sym} 260 1280 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 260 1250 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 520 1220 0 1 {name=l88 lab=N1}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l89 lab=CLR}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 780 1220 0 1 {name=l92 lab=RST_N}
C {devices/lab_pin.sym} 740 1250 0 0 {name=l93 lab=CLR}
C {devices/lab_pin.sym} 780 1280 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 780 1250 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1040 1220 0 1 {name=l96 lab=DET}
C {devices/lab_pin.sym} 1000 1250 0 0 {name=l97 lab=CLR}
C {devices/lab_pin.sym} 1040 1280 0 1 {name=l98 lab=VDDA}
C {devices/lab_pin.sym} 1040 1250 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1300 1220 0 1 {name=l100 lab=MIRF}
C {devices/lab_pin.sym} 1260 1250 0 0 {name=l101 lab=CLR}
C {devices/lab_pin.sym} 1300 1280 0 1 {name=l102 lab=VDDA}
C {devices/lab_pin.sym} 1300 1250 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1560 1220 0 1 {name=l104 lab=T1}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l105 lab=CLR}
C {devices/lab_pin.sym} 1560 1280 0 1 {name=l106 lab=VDDA}
C {devices/lab_pin.sym} 1560 1250 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1820 1220 0 1 {name=l108 lab=T2}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l109 lab=CLR}
C {devices/lab_pin.sym} 1820 1280 0 1 {name=l110 lab=VDDA}
C {devices/lab_pin.sym} 1820 1250 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2060 1220 0 1 {name=l112 lab=HOLD}
C {devices/lab_pin.sym} 2060 1280 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 2320 1220 0 1 {name=l114 lab=CLR}
C {devices/lab_pin.sym} 2320 1280 0 1 {name=l115 lab=VSS}
T {divider element} -830 -70 0 0 0.2 0.2 {}
T {divider element} -830 30 0 0 0.2 0.2 {}
T {divider element} -830 130 0 0 0.2 0.2 {}
T {divider element} -830 230 0 0 0.2 0.2 {}
T {divider element} -830 330 0 0 0.2 0.2 {}
T {divider element} -830 430 0 0 0.2 0.2 {}
T {divider element} -830 530 0 0 0.2 0.2 {}
T {divider element} -830 630 0 0 0.2 0.2 {}
T {divider: nine equal diodes, bulk on own source, taps at exact ninths} -540 920 0 0 0.2 0.2 {}
T {oversized: t2 leads on fast ramps, offsets comparator lag} -460 500 0 0 0.2 0.2 {}
T {balances the gate load on t1 for fast ramps} -310 760 0 0 0.2 0.2 {}
T {wire estimate} -470 840 0 0 0.2 0.2 {}
T {wire estimate} -440 712 0 0 0.2 0.2 {}
T {1:1 mirror} -150 -60 0 0 0.2 0.2 {}
T {1:1 mirror} 180 -60 0 0 0.2 0.2 {}
T {narrow long at 1/9: width shift tracks the halo shift over process} 40 400 0 0 0.2 0.2 {}
T {seventh unit until det falls: about 50 mV hysteresis} -360 210 0 0 0.2 0.2 {}
T {hysteresis switch} -350 520 0 0 0.2 0.2 {}
T {wire estimate} -350 470 0 0 0.2 0.2 {}
T {wire estimate} -70 220 0 0 0.2 0.2 {}
T {halo threshold at 2/9 of supply; six high for nA and matching} 450 -130 0 0 0.2 0.2 {}
T {stack} 330 290 0 0 0.2 0.2 {}
T {stack} 330 390 0 0 0.2 0.2 {}
T {stack} 330 490 0 0 0.2 0.2 {}
T {stack} 330 590 0 0 0.2 0.2 {}
T {stack} 330 690 0 0 0.2 0.2 {}
T {gate and channel on det, well on vdda: lifts det on a ramp without dragging it far below vss when the supply falls} 480 -10 0 0 0.2 0.2 {}
T {wire estimate} 350 170 0 0 0.2 0.2 {}
T {copy at twice the current, on only during reset} 450 160 0 0 0.2 0.2 {}
T {stack} 920 290 0 0 0.2 0.2 {}
T {stack} 920 390 0 0 0.2 0.2 {}
T {stack} 920 490 0 0 0.2 0.2 {}
T {stack} 920 590 0 0 0.2 0.2 {}
T {stack} 920 690 0 0 0.2 0.2 {}
T {copy switch} 920 790 0 0 0.2 0.2 {}
T {wire estimate} 770 830 0 0 0.2 0.2 {}
T {copy mirror} 990 -60 0 0 0.2 0.2 {}
T {copy mirror} 1230 -60 0 0 0.2 0.2 {}
T {same 7:1 ratio as the main comparator} 1120 290 0 0 0.2 0.2 {}
T {copy switch} 1120 430 0 0 0.2 0.2 {}
T {wire estimate} 790 470 0 0 0.2 0.2 {}
T {wire estimate} 790 260 0 0 0.2 0.2 {}
T {opens first, so det never sees the copy pull-up alone} 1280 210 0 0 0.2 0.2 {}
T {wire estimate} 1330 130 0 0 0.2 0.2 {}
T {minimum size: det carries a few nA} 1460 -30 0 0 0.2 0.2 {}
T {minimum size: det carries a few nA} 1460 390 0 0 0.2 0.2 {}
T {closes the hysteresis loop} 1710 -30 0 0 0.2 0.2 {}
T {closes the hysteresis loop} 1690 410 0 0 0.2 0.2 {}
T {holds n1 low on a dead supply} 1540 550 0 0 0.2 0.2 {}
T {wire estimate} 1410 640 0 0 0.2 0.2 {}
T {wire estimate} 1870 260 0 0 0.2 0.2 {}
T {reasserts reset quickly} 2160 50 0 0 0.2 0.2 {}
T {weak pull-down sets the delay} 2160 290 0 0 0.2 0.2 {}
T {halo threshold on 2/3 of supply: no release below about 0.6 V} 2160 430 0 0 0.2 0.2 {}
T {delay capacitor, to vdda so dly rises with the supply} 2150 640 0 0 0.2 0.2 {}
T {schmitt trigger} 2510 10 0 0 0.2 0.2 {}
T {schmitt trigger} 2510 160 0 0 0.2 0.2 {}
T {schmitt trigger} 2510 300 0 0 0.2 0.2 {}
T {schmitt trigger} 2510 430 0 0 0.2 0.2 {}
T {wire estimate} 2150 720 0 0 0.2 0.2 {}
T {weak feedback: small hysteresis, soft switching} 2660 70 0 0 0.2 0.2 {}
T {weak feedback: small hysteresis, soft switching} 2660 370 0 0 0.2 0.2 {}
T {keeps rst_n low on a dead supply} 2640 580 0 0 0.2 0.2 {}
T {rstb inverter} 2880 10 0 0 0.2 0.2 {}
T {slow fall keeps the copy pull-downs on a little longer} 2880 450 0 0 0.2 0.2 {}
T {wire estimate} 3060 330 0 0 0.2 0.2 {}
T {wire estimate} 2710 420 0 0 0.2 0.2 {}
T {wire estimate} 2480 85 0 0 0.2 0.2 {}
T {wire estimate} 2480 470 0 0 0.2 0.2 {}
T {charges hold to a threshold below vdda} -840 1310 0 0 0.2 0.2 {}
T {keeps hold once the supply has gone} -580 1310 0 0 0.2 0.2 {}
T {on once vdda falls a threshold below hold} -320 1310 0 0 0.2 0.2 {}
T {clr low while the supply is up} -60 1310 0 0 0.2 0.2 {}
T {clr fades within microseconds} 200 1310 0 0 0.2 0.2 {}
T {clear} 460 1310 0 0 0.2 0.2 {}
T {clear} 720 1310 0 0 0.2 0.2 {}
T {clear to vdda: off with negative vgs in use} 980 1310 0 0 0.2 0.2 {}
T {clear to vdda} 1240 1310 0 0 0.2 0.2 {}
T {clear to vdda} 1500 1310 0 0 0.2 0.2 {}
T {clear to vdda} 1760 1310 0 0 0.2 0.2 {}
T {wire estimate} 2020 1310 0 0 0.2 0.2 {}
T {wire estimate} 2280 1310 0 0 0.2 0.2 {}
T {collapse clear: a charge kept on hold drives clr once the supply has fallen, and clr returns det, n1, rst_n, mirf and the taps t1 and t2 to their discharged levels, so that the next ramp starts as from rest} -820 1140 0 0 0.25 0.25 {}
