v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -100 0 0 {name=M1 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 1 {name=M2 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 180 0 0 {name=M4 l=7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -420 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -420 0 1 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 900 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 660 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -300 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -640 0 0 {name=M10 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -520 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -360 0 1 {name=M12 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -360 0 0 {name=M13 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -120 0 1 {name=M14 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -120 0 0 {name=M15 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -120 0 1 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -220 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -460 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -220 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -460 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -60 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -300 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -60 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -300 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -160 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3090 -160 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -520 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3010 -400 0 1 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -160 0 1 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3310 -160 0 1 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -520 0 1 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3390 -400 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 900 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 660 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 900 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 660 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 900 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 660 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 660 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 660 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 660 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 -660 0 1 {name=M48 l=0.48u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 -520 0 1 {name=M49 l=0.48u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 -380 0 1 {name=M50 l=0.48u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 -240 0 1 {name=M51 l=0.48u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -660 0 1 {name=M52 l=0.48u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -520 0 1 {name=M53 l=0.48u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -660 0 0 {name=M54 l=0.48u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -520 0 0 {name=M55 l=0.48u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -380 0 0 {name=M56 l=0.48u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -240 0 0 {name=M57 l=0.48u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -660 0 0 {name=M58 l=0.48u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -520 0 0 {name=M59 l=0.48u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -380 0 1 {name=M60 l=0.48u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -380 0 0 {name=M61 l=0.48u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/ipin.sym} -1500 -100 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1500 280 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -1500 780 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -1500 860 0 0 {name=p4 lab=TRIM5}
C {devices/ipin.sym} -1500 820 0 0 {name=p5 lab=TRIM4}
C {devices/ipin.sym} -1500 740 0 0 {name=p6 lab=TRIM3}
C {devices/ipin.sym} -1500 700 0 0 {name=p7 lab=TRIM2}
C {devices/ipin.sym} -1500 660 0 0 {name=p8 lab=TRIM1}
C {devices/ipin.sym} -1500 620 0 0 {name=p9 lab=TRIM0}
C {devices/ipin.sym} -1500 900 0 0 {name=p10 lab=CAL}
C {devices/opin.sym} 4000 -280 0 0 {name=p11 lab=OUT}
C {devices/iopin.sym} -1500 -780 0 1 {name=p12 lab=VDDA}
C {devices/iopin.sym} -1500 1000 0 1 {name=p13 lab=VSS}
N -1500 -780 3960 -780 {}
N -1440 400 3960 400 {}
N -1440 560 3960 560 {}
N -1500 1000 3960 1000 {}
N -140 -450 -140 -780 {}
N -140 -420 -120 -420 {}
N -120 -420 -120 -450 {}
N -120 -450 -140 -450 {}
N 140 -450 140 -780 {}
N 140 -420 120 -420 {}
N 120 -420 120 -450 {}
N 120 -450 140 -450 {}
N 0 -330 0 -780 {}
N 0 -300 20 -300 {}
N 20 -300 20 -330 {}
N 20 -330 0 -330 {}
N -140 -390 -140 -130 {}
N 140 -390 140 -130 {}
N -140 -70 -140 -20 {}
N -140 -20 140 -20 {}
N 140 -20 140 -70 {}
N 0 -270 0 -20 {}
N 0 -20 0 30 {}
N 0 90 0 150 {}
N 0 60 20 60 {}
N 20 60 20 210 {}
N 20 210 0 210 {}
N 0 180 20 180 {}
N 0 210 0 400 {}
N -1500 -100 -180 -100 {}
N -1500 280 240 280 {}
N 240 280 240 -100 {}
N 240 -100 180 -100 {}
N -800 -690 -900 -690 {}
N -900 -690 -900 -630 {}
N -900 -630 -800 -630 {}
N -800 -550 -900 -550 {}
N -900 -550 -900 -490 {}
N -900 -490 -800 -490 {}
N -800 -410 -900 -410 {}
N -900 -410 -900 -350 {}
N -900 -350 -800 -350 {}
N -800 -270 -900 -270 {}
N -900 -270 -900 -210 {}
N -900 -210 -800 -210 {}
N -440 -690 -540 -690 {}
N -540 -690 -540 -630 {}
N -540 -630 -440 -630 {}
N -440 -550 -540 -550 {}
N -540 -550 -540 -490 {}
N -540 -490 -440 -490 {}
N -440 -410 -540 -410 {}
N -540 -410 -540 -350 {}
N -540 -350 -440 -350 {}
N -760 -660 -760 -180 {}
N -400 -660 -400 -180 {}
N -760 -180 -140 -180 {}
N 440 -690 540 -690 {}
N 540 -690 540 -630 {}
N 540 -630 440 -630 {}
N 440 -550 540 -550 {}
N 540 -550 540 -490 {}
N 540 -490 440 -490 {}
N 440 -410 540 -410 {}
N 540 -410 540 -350 {}
N 540 -350 440 -350 {}
N 440 -270 540 -270 {}
N 540 -270 540 -210 {}
N 540 -210 440 -210 {}
N 800 -690 900 -690 {}
N 900 -690 900 -630 {}
N 900 -630 800 -630 {}
N 800 -550 900 -550 {}
N 900 -550 900 -490 {}
N 900 -490 800 -490 {}
N 800 -410 900 -410 {}
N 900 -410 900 -350 {}
N 900 -350 800 -350 {}
N 400 -660 400 -180 {}
N 760 -660 760 -180 {}
N 760 -180 140 -180 {}
N 1400 -670 1400 -780 {}
N 1400 -520 1420 -520 {}
N 1420 -520 1420 -670 {}
N 1420 -670 1400 -670 {}
N 1400 -640 1420 -640 {}
N 1400 -610 1400 -550 {}
N 1400 -490 1400 -440 {}
N 1300 -440 1500 -440 {}
N 1300 -390 1300 -440 {}
N 1500 -390 1500 -440 {}
N 1300 -120 1280 -120 {}
N 1280 -120 1280 -90 {}
N 1280 -90 1300 -90 {}
N 1500 -120 1520 -120 {}
N 1520 -120 1520 -90 {}
N 1520 -90 1500 -90 {}
N 1300 -330 1300 -150 {}
N 1500 -330 1500 -150 {}
N 1340 -360 1340 -120 {}
N 1460 -360 1460 -120 {}
N 1340 -240 1500 -240 {}
N 1460 -280 1300 -280 {}
N 1120 -120 1140 -120 {}
N 1140 -120 1140 -90 {}
N 1140 -90 1120 -90 {}
N 1680 -120 1660 -120 {}
N 1660 -120 1660 -90 {}
N 1660 -90 1680 -90 {}
N 1120 -150 1120 -200 {}
N 1120 -200 1300 -200 {}
N 1680 -150 1680 -200 {}
N 1680 -200 1500 -200 {}
N 1300 -90 1300 400 {}
N 1500 -90 1500 400 {}
N 1120 -90 1120 400 {}
N 1680 -90 1680 400 {}
N 1460 -360 1460 -460 {}
N 1460 -460 1740 -460 {}
N 1740 -460 1740 -440 {}
N 1680 -200 1800 -200 {}
N 1800 -200 1800 -80 {}
N 1920 -490 1920 -780 {}
N 1920 -190 1920 400 {}
N 1920 -460 1940 -460 {}
N 1940 -460 1940 -490 {}
N 1940 -490 1920 -490 {}
N 1920 -220 1940 -220 {}
N 1940 -220 1940 -190 {}
N 1940 -190 1920 -190 {}
N 1880 -460 1880 -220 {}
N 1920 -430 1920 -250 {}
N 1740 -440 1880 -440 {}
N 2180 -330 2180 -780 {}
N 2180 -30 2180 400 {}
N 2180 -300 2200 -300 {}
N 2200 -300 2200 -330 {}
N 2200 -330 2180 -330 {}
N 2180 -60 2200 -60 {}
N 2200 -60 2200 -30 {}
N 2200 -30 2180 -30 {}
N 2140 -300 2140 -60 {}
N 2180 -270 2180 -90 {}
N 1800 -80 2140 -80 {}
N 2440 -490 2440 -780 {}
N 2440 -190 2440 400 {}
N 2440 -460 2460 -460 {}
N 2460 -460 2460 -490 {}
N 2460 -490 2440 -490 {}
N 2440 -220 2460 -220 {}
N 2460 -220 2460 -190 {}
N 2460 -190 2440 -190 {}
N 2400 -460 2400 -220 {}
N 2440 -430 2440 -250 {}
N 1920 -340 2400 -340 {}
N 2700 -330 2700 -780 {}
N 2700 -30 2700 400 {}
N 2700 -300 2720 -300 {}
N 2720 -300 2720 -330 {}
N 2720 -330 2700 -330 {}
N 2700 -60 2720 -60 {}
N 2720 -60 2720 -30 {}
N 2720 -30 2700 -30 {}
N 2660 -300 2660 -60 {}
N 2700 -270 2700 -90 {}
N 2180 -180 2660 -180 {}
N 2970 -550 2970 -780 {}
N 2970 -520 2990 -520 {}
N 2990 -520 2990 -550 {}
N 2990 -550 2970 -550 {}
N 2970 -490 2970 -460 {}
N 2970 -460 2990 -460 {}
N 2990 -460 2990 -430 {}
N 2990 -370 2990 -300 {}
N 2990 -300 2970 -300 {}
N 2970 -300 2970 -190 {}
N 3110 -190 3110 -260 {}
N 3110 -260 2970 -260 {}
N 2970 -130 2970 400 {}
N 2970 -160 2990 -160 {}
N 2990 -160 2990 -130 {}
N 2990 -130 2970 -130 {}
N 3110 -130 3110 400 {}
N 3110 -160 3130 -160 {}
N 3130 -160 3130 -130 {}
N 3130 -130 3110 -130 {}
N 2930 -520 2910 -520 {}
N 2910 -520 2910 -160 {}
N 2910 -160 2930 -160 {}
N 2700 -180 2910 -180 {}
N 3030 -400 3050 -400 {}
N 3050 -400 3050 -160 {}
N 3050 -160 3070 -160 {}
N 3430 -550 3430 -780 {}
N 3430 -520 3410 -520 {}
N 3410 -520 3410 -550 {}
N 3410 -550 3430 -550 {}
N 3430 -490 3430 -460 {}
N 3430 -460 3410 -460 {}
N 3410 -460 3410 -430 {}
N 3410 -370 3410 -300 {}
N 3410 -300 3430 -300 {}
N 3430 -300 3430 -190 {}
N 3290 -190 3290 -260 {}
N 3290 -260 3430 -260 {}
N 3430 -130 3430 400 {}
N 3430 -160 3410 -160 {}
N 3410 -160 3410 -130 {}
N 3410 -130 3430 -130 {}
N 3290 -130 3290 400 {}
N 3290 -160 3270 -160 {}
N 3270 -160 3270 -130 {}
N 3270 -130 3290 -130 {}
N 3470 -520 3490 -520 {}
N 3490 -520 3490 -160 {}
N 3490 -160 3470 -160 {}
N 2440 -380 2500 -380 {}
N 2500 -380 2500 -640 {}
N 2500 -640 3490 -640 {}
N 3490 -640 3490 -520 {}
N 3370 -400 3350 -400 {}
N 3350 -400 3350 -160 {}
N 3350 -160 3330 -160 {}
N 2970 -280 3350 -280 {}
N 3290 -260 3290 -330 {}
N 3290 -330 3050 -330 {}
N 3350 -280 4000 -280 {}
N -1280 630 -1280 560 {}
N -1280 930 -1280 1000 {}
N -1280 660 -1260 660 {}
N -1260 660 -1260 630 {}
N -1260 630 -1280 630 {}
N -1280 900 -1260 900 {}
N -1260 900 -1260 930 {}
N -1260 930 -1280 930 {}
N -1320 660 -1320 900 {}
N -1280 690 -1280 870 {}
N -1500 780 -1320 780 {}
N -1280 780 -1200 780 {}
N -1500 620 -1440 620 {}
N -1500 660 -1440 660 {}
N -1500 700 -1440 700 {}
N -1500 740 -1440 740 {}
N -1500 820 -1440 820 {}
N -1500 860 -1440 860 {}
N -1500 900 -1440 900 {}
N -880 630 -880 560 {}
N -880 930 -880 1000 {}
N -880 660 -860 660 {}
N -860 660 -860 630 {}
N -860 630 -880 630 {}
N -880 900 -860 900 {}
N -860 900 -860 930 {}
N -860 930 -880 930 {}
N -920 660 -920 900 {}
N -880 690 -880 870 {}
N -920 780 -980 780 {}
N -880 780 -800 780 {}
N -480 630 -480 560 {}
N -480 930 -480 1000 {}
N -480 660 -460 660 {}
N -460 660 -460 630 {}
N -460 630 -480 630 {}
N -480 900 -460 900 {}
N -460 900 -460 930 {}
N -460 930 -480 930 {}
N -520 660 -520 900 {}
N -480 690 -480 870 {}
N -520 780 -580 780 {}
N -480 780 -400 780 {}
N -80 630 -80 560 {}
N -80 930 -80 1000 {}
N -80 660 -60 660 {}
N -60 660 -60 630 {}
N -60 630 -80 630 {}
N -80 900 -60 900 {}
N -60 900 -60 930 {}
N -60 930 -80 930 {}
N -120 660 -120 900 {}
N -80 690 -80 870 {}
N -120 780 -180 780 {}
N -80 780 0 780 {}
N 320 630 320 560 {}
N 320 930 320 1000 {}
N 320 660 340 660 {}
N 340 660 340 630 {}
N 340 630 320 630 {}
N 320 900 340 900 {}
N 340 900 340 930 {}
N 340 930 320 930 {}
N 280 660 280 900 {}
N 320 690 320 870 {}
N 280 780 220 780 {}
N 320 780 400 780 {}
N 720 630 720 560 {}
N 720 930 720 1000 {}
N 720 660 740 660 {}
N 740 660 740 630 {}
N 740 630 720 630 {}
N 720 900 740 900 {}
N 740 900 740 930 {}
N 740 930 720 930 {}
N 680 660 680 900 {}
N 720 690 720 870 {}
N 680 780 620 780 {}
N 720 780 800 780 {}
N 1120 630 1120 560 {}
N 1120 930 1120 1000 {}
N 1120 660 1140 660 {}
N 1140 660 1140 630 {}
N 1140 630 1120 630 {}
N 1120 900 1140 900 {}
N 1140 900 1140 930 {}
N 1140 930 1120 930 {}
N 1080 660 1080 900 {}
N 1120 690 1120 870 {}
N 1080 780 1020 780 {}
N 1120 780 1200 780 {}
N 1520 630 1520 560 {}
N 1520 930 1520 1000 {}
N 1520 660 1540 660 {}
N 1540 660 1540 630 {}
N 1540 630 1520 630 {}
N 1520 900 1540 900 {}
N 1540 900 1540 930 {}
N 1540 930 1520 930 {}
N 1480 660 1480 900 {}
N 1520 690 1520 870 {}
N 1480 780 1420 780 {}
N 1520 780 1600 780 {}
C {devices/lab_pin.sym} -1440 400 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -1440 560 0 0 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} -180 -420 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 180 -420 0 1 {name=l4 lab=CLK}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l5 lab=CLK}
C {devices/lab_wire.sym} -140 -300 1 0 {name=l6 lab=DIP}
C {devices/lab_wire.sym} 140 -300 1 1 {name=l7 lab=DIN}
C {devices/lab_pin.sym} -140 -100 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l9 lab=VSS}
C {devices/lab_wire.sym} 60 -20 0 0 {name=l10 lab=TAIL}
C {devices/lab_wire.sym} 0 120 1 0 {name=l11 lab=TAIL_FEED}
C {devices/lab_pin.sym} -40 60 0 0 {name=l12 lab=CLK}
C {devices/lab_pin.sym} -40 180 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} -900 -660 0 0 {name=l14 lab=TRIM0}
C {devices/lab_pin.sym} -800 -660 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -900 -520 0 0 {name=l16 lab=TRIM1}
C {devices/lab_pin.sym} -800 -520 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -900 -380 0 0 {name=l18 lab=TRIM2}
C {devices/lab_pin.sym} -800 -380 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -900 -240 0 0 {name=l20 lab=TRIM3}
C {devices/lab_pin.sym} -800 -240 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -540 -660 0 0 {name=l22 lab=TRIM4}
C {devices/lab_pin.sym} -440 -660 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -540 -520 0 0 {name=l24 lab=TRIM5}
C {devices/lab_pin.sym} -440 -520 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} -540 -380 0 0 {name=l26 lab=CALB}
C {devices/lab_pin.sym} -440 -380 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 540 -660 0 1 {name=l28 lab=TRIMB0}
C {devices/lab_pin.sym} 440 -660 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 540 -520 0 1 {name=l30 lab=TRIMB1}
C {devices/lab_pin.sym} 440 -520 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 540 -380 0 1 {name=l32 lab=TRIMB2}
C {devices/lab_pin.sym} 440 -380 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l34 lab=TRIMB3}
C {devices/lab_pin.sym} 440 -240 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 900 -660 0 1 {name=l36 lab=TRIMB4}
C {devices/lab_pin.sym} 800 -660 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 900 -520 0 1 {name=l38 lab=TRIMB5}
C {devices/lab_pin.sym} 800 -520 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 900 -380 0 1 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 800 -380 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1360 -640 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1360 -520 0 0 {name=l43 lab=CLKB}
C {devices/lab_wire.sym} 1400 -560 1 0 {name=l44 lab=LATCH_FEED}
C {devices/lab_wire.sym} 1350 -440 0 0 {name=l45 lab=LATCH_TAIL}
C {devices/lab_pin.sym} 1300 -360 0 0 {name=l46 lab=VDDA}
C {devices/lab_pin.sym} 1500 -360 0 1 {name=l47 lab=VDDA}
C {devices/lab_wire.sym} 1300 -300 1 0 {name=l48 lab=LATCHP}
C {devices/lab_wire.sym} 1500 -300 1 1 {name=l49 lab=LATCHN}
C {devices/lab_pin.sym} 1080 -120 0 0 {name=l50 lab=DIP}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l51 lab=DIN}
C {devices/lab_wire.sym} 2020 -340 0 0 {name=l52 lab=LATCHP_INV}
C {devices/lab_wire.sym} 2260 -180 0 0 {name=l53 lab=LATCHN_INV}
C {devices/lab_wire.sym} 2990 -460 0 0 {name=l54 lab=OUT_STACK}
C {devices/lab_pin.sym} 2990 -400 0 0 {name=l55 lab=VDDA}
C {devices/lab_wire.sym} 2850 -180 0 0 {name=l56 lab=RESET}
C {devices/lab_wire.sym} 3410 -460 0 0 {name=l57 lab=OUTB_STACK}
C {devices/lab_pin.sym} 3410 -400 0 1 {name=l58 lab=VDDA}
C {devices/lab_wire.sym} 2520 -640 0 0 {name=l59 lab=SET}
C {devices/lab_wire.sym} 3230 -330 0 0 {name=l60 lab=OUTB}
C {devices/lab_wire.sym} -1400 780 0 0 {name=l61 lab=CLK}
C {devices/lab_pin.sym} -1200 780 0 1 {name=l62 lab=CLKB}
C {devices/lab_pin.sym} -1440 620 0 1 {name=l63 lab=TRIM0}
C {devices/lab_pin.sym} -1440 660 0 1 {name=l64 lab=TRIM1}
C {devices/lab_pin.sym} -1440 700 0 1 {name=l65 lab=TRIM2}
C {devices/lab_pin.sym} -1440 740 0 1 {name=l66 lab=TRIM3}
C {devices/lab_pin.sym} -1440 820 0 1 {name=l67 lab=TRIM4}
C {devices/lab_pin.sym} -1440 860 0 1 {name=l68 lab=TRIM5}
C {devices/lab_pin.sym} -1440 900 0 1 {name=l69 lab=CAL}
C {devices/lab_pin.sym} -980 780 0 0 {name=l70 lab=TRIM0}
C {devices/lab_pin.sym} -800 780 0 1 {name=l71 lab=TRIMB0}
C {devices/lab_pin.sym} -580 780 0 0 {name=l72 lab=TRIM1}
C {devices/lab_pin.sym} -400 780 0 1 {name=l73 lab=TRIMB1}
C {devices/lab_pin.sym} -180 780 0 0 {name=l74 lab=TRIM2}
C {devices/lab_pin.sym} 0 780 0 1 {name=l75 lab=TRIMB2}
C {devices/lab_pin.sym} 220 780 0 0 {name=l76 lab=TRIM3}
C {devices/lab_pin.sym} 400 780 0 1 {name=l77 lab=TRIMB3}
C {devices/lab_pin.sym} 620 780 0 0 {name=l78 lab=TRIM4}
C {devices/lab_pin.sym} 800 780 0 1 {name=l79 lab=TRIMB4}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l80 lab=TRIM5}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l81 lab=TRIMB5}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l82 lab=CAL}
C {devices/lab_pin.sym} 1600 780 0 1 {name=l83 lab=CALB}
T {precharge of dip} -310 -530 0 0 0.2 0.2 {}
T {precharge of din} 240 -530 0 0 0.2 0.2 {}
T {tail reset to vdda while
precharging, so that every
decision starts from the same
state} -60 -450 0 0 0.2 0.2 {}
T {input pair: l 1u lowers vt for
0.65 V common mode at ss 0 C,
4 um2 a side for 2.8 mV offset
sigma} -420 -40 0 0 0.2 0.2 {}
T {matched to the inp device, two
fingers each for a common-
centroid pair} 260 -40 0 0 0.2 0.2 {}
T {tail switch, short so that
little channel charge reaches
the pair} 100 50 0 0 0.2 0.2 {}
T {always on, sets the tail near
1.4 uA at ss 0 C so that the
pair stays in weak inversion} 100 170 0 0 0.2 0.2 {}
T {trim, 2 units} -745 -565 0 0 0.2 0.2 {}
T {trim, 4 units} -745 -425 0 0 0.2 0.2 {}
T {trim, 8 units} -745 -285 0 0 0.2 0.2 {}
T {trim, 16 units} -385 -705 0 0 0.2 0.2 {}
T {trim, 32 units} -385 -565 0 0 0.2 0.2 {}
T {trim, 1 unit} 310 -705 0 0 0.2 0.2 {}
T {trim, 2 units} 310 -565 0 0 0.2 0.2 {}
T {trim, 4 units} 310 -425 0 0 0.2 0.2 {}
T {trim, 8 units} 310 -285 0 0 0.2 0.2 {}
T {trim, 16 units} 670 -705 0 0 0.2 0.2 {}
T {trim, 32 units} 670 -565 0 0 0.2 0.2 {}
T {trim unit, l 0.48u: step 0.94 mV
at ss 0 C and 1.12 mV at ss 70 C,
range +-29 mV with the array's
wiring on dip and din} -1260 -560 0 0 0.2 0.2 {}
T {cal unit on dip raises the
trip by half a step while cal
is high} -385 -430 0 0 0.2 0.2 {}
T {dummy, never formed, balances
the cal unit} 605 -430 0 0 0.2 0.2 {}
T {always on, about 2.4 uA at ss
0 C; at a quarter of that,
latch mismatch outweighed the
first stage at 70 C} 1490 -660 0 0 0.2 0.2 {}
T {latch tail switch, on the
inner node so that the long
device never switches} 1490 -540 0 0 0.2 0.2 {}
T {latch, l 1u for matching} 1120 -420 0 0 0.2 0.2 {}
T {matched to its twin} 1590 -360 0 0 0.2 0.2 {}
T {latch pull-down, l 1u for
matching} 1160 -20 0 0 0.2 0.2 {}
T {matched to its twin} 1500 -20 0 0 0.2 0.2 {}
T {holds latchp low until dip
falls; short, so that its higher
threshold lets the latch start
while dip and din still differ
at ff 70 C} 900 -60 0 0 0.2 0.2 {}
T {matched to its twin} 1760 -60 0 0 0.2 0.2 {}
T {buffer} 1860 -550 0 0 0.2 0.2 {}
T {buffer: a nor input on latchp
loads it by out's state and
gave hysteresis} 1860 -160 0 0 0.2 0.2 {}
T {buffer} 2130 -390 0 0 0.2 0.2 {}
T {buffer, matched to the latchp
side} 2120 0 0 0 0.2 0.2 {}
T {buffer} 2390 -550 0 0 0.2 0.2 {}
T {buffer} 2390 -160 0 0 0.2 0.2 {}
T {buffer} 2650 -390 0 0 0.2 0.2 {}
T {buffer} 2650 0 0 0 0.2 0.2 {}
T {nor latch} 2890 -620 0 0 0.2 0.2 {}
T {nor latch} 2950 -460 0 0 0.2 0.2 {}
T {nor latch, out holds through
precharge} 2870 -60 0 0 0.2 0.2 {}
T {nor latch} 3070 -60 0 0 0.2 0.2 {}
T {nor latch} 3480 -620 0 0 0.2 0.2 {}
T {nor latch} 3450 -460 0 0 0.2 0.2 {}
T {nor latch} 3480 -60 0 0 0.2 0.2 {}
T {nor latch} 3230 -60 0 0 0.2 0.2 {}
T {clock complement} -1240 580 0 0 0.2 0.2 {}
T {clock complement} -1240 960 0 0 0.2 0.2 {}
T {din line driver} -840 700 0 0 0.2 0.2 {}
T {din line driver} -840 840 0 0 0.2 0.2 {}
T {din line driver} -440 700 0 0 0.2 0.2 {}
T {din line driver} -440 840 0 0 0.2 0.2 {}
T {din line driver} -40 700 0 0 0.2 0.2 {}
T {din line driver} -40 840 0 0 0.2 0.2 {}
T {din line driver} 360 700 0 0 0.2 0.2 {}
T {din line driver} 360 840 0 0 0.2 0.2 {}
T {din line driver} 760 700 0 0 0.2 0.2 {}
T {din line driver} 760 840 0 0 0.2 0.2 {}
T {din line driver} 1160 700 0 0 0.2 0.2 {}
T {din line driver} 1160 840 0 0 0.2 0.2 {}
T {cal line driver} 1560 700 0 0 0.2 0.2 {}
T {cal line driver} 1560 840 0 0 0.2 0.2 {}
