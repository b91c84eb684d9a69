v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdac} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 80 0 0 {name=p3 lab=T0}
C {iopin.sym} -200 120 0 0 {name=p4 lab=T1}
C {iopin.sym} -200 160 0 0 {name=p5 lab=T2}
C {iopin.sym} -200 200 0 0 {name=p6 lab=T3}
C {iopin.sym} -200 240 0 0 {name=p7 lab=T4}
C {iopin.sym} -200 280 0 0 {name=p8 lab=T5}
C {iopin.sym} -200 320 0 0 {name=p9 lab=T0B}
C {iopin.sym} -200 360 0 0 {name=p10 lab=T1B}
C {iopin.sym} -200 400 0 0 {name=p11 lab=T2B}
C {iopin.sym} -200 440 0 0 {name=p12 lab=T3B}
C {iopin.sym} -200 480 0 0 {name=p13 lab=T4B}
C {iopin.sym} -200 520 0 0 {name=p14 lab=T5B}
C {iopin.sym} -200 560 0 0 {name=p15 lab=HALF}
C {iopin.sym} -200 600 0 0 {name=p16 lab=HALFB}
C {iopin.sym} -200 640 0 0 {name=p17 lab=FA}
C {iopin.sym} -200 680 0 0 {name=p18 lab=FB}
C {iopin.sym} -200 720 0 0 {name=p19 lab=VBD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=U0_0 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l_XU0_0_D sig_type=std_logic lab=D0}
C {lab_pin.sym} 180 0 0 1 {name=l_XU0_0_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 -30 0 0 {name=l_XU0_0_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 0 0 0 {name=l_XU0_0_B sig_type=std_logic lab=VDDA}
T {bit 0 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=SA0 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l_XSA0_D sig_type=std_logic lab=FA}
C {lab_pin.sym} 600 0 0 1 {name=l_XSA0_G sig_type=std_logic lab=T0B}
C {lab_pin.sym} 640 -30 0 0 {name=l_XSA0_S sig_type=std_logic lab=D0}
C {lab_pin.sym} 640 0 0 0 {name=l_XSA0_B sig_type=std_logic lab=VDDA}
T {bit 0 into FA when set, pushes CMP low} 680 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=SB0 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l_XSB0_D sig_type=std_logic lab=FB}
C {lab_pin.sym} 1020 0 0 1 {name=l_XSB0_G sig_type=std_logic lab=T0}
C {lab_pin.sym} 1060 -30 0 0 {name=l_XSB0_S sig_type=std_logic lab=D0}
C {lab_pin.sym} 1060 0 0 0 {name=l_XSB0_B sig_type=std_logic lab=VDDA}
T {bit 0 into FB when clear} 1100 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=U1_0 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l_XU1_0_D sig_type=std_logic lab=D1}
C {lab_pin.sym} 1440 0 0 1 {name=l_XU1_0_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 -30 0 0 {name=l_XU1_0_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=l_XU1_0_B sig_type=std_logic lab=VDDA}
T {bit 1 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=U1_1 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l_XU1_1_D sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 260 0 1 {name=l_XU1_1_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 230 0 0 {name=l_XU1_1_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 260 0 0 {name=l_XU1_1_B sig_type=std_logic lab=VDDA}
T {bit 1 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=SA1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l_XSA1_D sig_type=std_logic lab=FA}
C {lab_pin.sym} 600 260 0 1 {name=l_XSA1_G sig_type=std_logic lab=T1B}
C {lab_pin.sym} 640 230 0 0 {name=l_XSA1_S sig_type=std_logic lab=D1}
C {lab_pin.sym} 640 260 0 0 {name=l_XSA1_B sig_type=std_logic lab=VDDA}
T {bit 1 into FA when set, pushes CMP low} 680 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=SB1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l_XSB1_D sig_type=std_logic lab=FB}
C {lab_pin.sym} 1020 260 0 1 {name=l_XSB1_G sig_type=std_logic lab=T1}
C {lab_pin.sym} 1060 230 0 0 {name=l_XSB1_S sig_type=std_logic lab=D1}
C {lab_pin.sym} 1060 260 0 0 {name=l_XSB1_B sig_type=std_logic lab=VDDA}
T {bit 1 into FB when clear} 1100 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=U2_0 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 290 0 0 {name=l_XU2_0_D sig_type=std_logic lab=D2}
C {lab_pin.sym} 1440 260 0 1 {name=l_XU2_0_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 230 0 0 {name=l_XU2_0_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 260 0 0 {name=l_XU2_0_B sig_type=std_logic lab=VDDA}
T {bit 2 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=U2_1 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l_XU2_1_D sig_type=std_logic lab=D2}
C {lab_pin.sym} 180 520 0 1 {name=l_XU2_1_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 490 0 0 {name=l_XU2_1_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 520 0 0 {name=l_XU2_1_B sig_type=std_logic lab=VDDA}
T {bit 2 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=U2_2 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 550 0 0 {name=l_XU2_2_D sig_type=std_logic lab=D2}
C {lab_pin.sym} 600 520 0 1 {name=l_XU2_2_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 490 0 0 {name=l_XU2_2_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 520 0 0 {name=l_XU2_2_B sig_type=std_logic lab=VDDA}
T {bit 2 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=U2_3 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 550 0 0 {name=l_XU2_3_D sig_type=std_logic lab=D2}
C {lab_pin.sym} 1020 520 0 1 {name=l_XU2_3_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 490 0 0 {name=l_XU2_3_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 520 0 0 {name=l_XU2_3_B sig_type=std_logic lab=VDDA}
T {bit 2 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 520 0 0 {name=SA2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 550 0 0 {name=l_XSA2_D sig_type=std_logic lab=FA}
C {lab_pin.sym} 1440 520 0 1 {name=l_XSA2_G sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1480 490 0 0 {name=l_XSA2_S sig_type=std_logic lab=D2}
C {lab_pin.sym} 1480 520 0 0 {name=l_XSA2_B sig_type=std_logic lab=VDDA}
T {bit 2 into FA when set, pushes CMP low} 1520 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=SB2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l_XSB2_D sig_type=std_logic lab=FB}
C {lab_pin.sym} 180 780 0 1 {name=l_XSB2_G sig_type=std_logic lab=T2}
C {lab_pin.sym} 220 750 0 0 {name=l_XSB2_S sig_type=std_logic lab=D2}
C {lab_pin.sym} 220 780 0 0 {name=l_XSB2_B sig_type=std_logic lab=VDDA}
T {bit 2 into FB when clear} 260 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 780 0 0 {name=U3_0 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 810 0 0 {name=l_XU3_0_D sig_type=std_logic lab=D3}
C {lab_pin.sym} 600 780 0 1 {name=l_XU3_0_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 750 0 0 {name=l_XU3_0_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 780 0 0 {name=l_XU3_0_B sig_type=std_logic lab=VDDA}
T {bit 3 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=U3_1 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 0 {name=l_XU3_1_D sig_type=std_logic lab=D3}
C {lab_pin.sym} 1020 780 0 1 {name=l_XU3_1_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 750 0 0 {name=l_XU3_1_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 780 0 0 {name=l_XU3_1_B sig_type=std_logic lab=VDDA}
T {bit 3 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 780 0 0 {name=U3_2 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 810 0 0 {name=l_XU3_2_D sig_type=std_logic lab=D3}
C {lab_pin.sym} 1440 780 0 1 {name=l_XU3_2_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 750 0 0 {name=l_XU3_2_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 780 0 0 {name=l_XU3_2_B sig_type=std_logic lab=VDDA}
T {bit 3 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=U3_3 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l_XU3_3_D sig_type=std_logic lab=D3}
C {lab_pin.sym} 180 1040 0 1 {name=l_XU3_3_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 1010 0 0 {name=l_XU3_3_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1040 0 0 {name=l_XU3_3_B sig_type=std_logic lab=VDDA}
T {bit 3 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1040 0 0 {name=U3_4 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l_XU3_4_D sig_type=std_logic lab=D3}
C {lab_pin.sym} 600 1040 0 1 {name=l_XU3_4_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 1010 0 0 {name=l_XU3_4_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 1040 0 0 {name=l_XU3_4_B sig_type=std_logic lab=VDDA}
T {bit 3 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1040 0 0 {name=U3_5 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l_XU3_5_D sig_type=std_logic lab=D3}
C {lab_pin.sym} 1020 1040 0 1 {name=l_XU3_5_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 1010 0 0 {name=l_XU3_5_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 1040 0 0 {name=l_XU3_5_B sig_type=std_logic lab=VDDA}
T {bit 3 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1040 0 0 {name=U3_6 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 0 {name=l_XU3_6_D sig_type=std_logic lab=D3}
C {lab_pin.sym} 1440 1040 0 1 {name=l_XU3_6_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 1010 0 0 {name=l_XU3_6_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 1040 0 0 {name=l_XU3_6_B sig_type=std_logic lab=VDDA}
T {bit 3 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=U3_7 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=l_XU3_7_D sig_type=std_logic lab=D3}
C {lab_pin.sym} 180 1300 0 1 {name=l_XU3_7_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 1270 0 0 {name=l_XU3_7_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1300 0 0 {name=l_XU3_7_B sig_type=std_logic lab=VDDA}
T {bit 3 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 1280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1300 0 0 {name=SA3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1330 0 0 {name=l_XSA3_D sig_type=std_logic lab=FA}
C {lab_pin.sym} 600 1300 0 1 {name=l_XSA3_G sig_type=std_logic lab=T3B}
C {lab_pin.sym} 640 1270 0 0 {name=l_XSA3_S sig_type=std_logic lab=D3}
C {lab_pin.sym} 640 1300 0 0 {name=l_XSA3_B sig_type=std_logic lab=VDDA}
T {bit 3 into FA when set, pushes CMP low} 680 1280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1300 0 0 {name=SB3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1330 0 0 {name=l_XSB3_D sig_type=std_logic lab=FB}
C {lab_pin.sym} 1020 1300 0 1 {name=l_XSB3_G sig_type=std_logic lab=T3}
C {lab_pin.sym} 1060 1270 0 0 {name=l_XSB3_S sig_type=std_logic lab=D3}
C {lab_pin.sym} 1060 1300 0 0 {name=l_XSB3_B sig_type=std_logic lab=VDDA}
T {bit 3 into FB when clear} 1100 1280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1300 0 0 {name=U4_0 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1330 0 0 {name=l_XU4_0_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 1440 1300 0 1 {name=l_XU4_0_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 1270 0 0 {name=l_XU4_0_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 1300 0 0 {name=l_XU4_0_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 1280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1560 0 0 {name=U4_1 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1590 0 0 {name=l_XU4_1_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 180 1560 0 1 {name=l_XU4_1_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 1530 0 0 {name=l_XU4_1_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1560 0 0 {name=l_XU4_1_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1560 0 0 {name=U4_2 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1590 0 0 {name=l_XU4_2_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 600 1560 0 1 {name=l_XU4_2_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 1530 0 0 {name=l_XU4_2_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 1560 0 0 {name=l_XU4_2_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1560 0 0 {name=U4_3 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 0 {name=l_XU4_3_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 1020 1560 0 1 {name=l_XU4_3_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 1530 0 0 {name=l_XU4_3_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 1560 0 0 {name=l_XU4_3_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1560 0 0 {name=U4_4 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1590 0 0 {name=l_XU4_4_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 1440 1560 0 1 {name=l_XU4_4_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 1530 0 0 {name=l_XU4_4_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 1560 0 0 {name=l_XU4_4_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1820 0 0 {name=U4_5 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1850 0 0 {name=l_XU4_5_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 180 1820 0 1 {name=l_XU4_5_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 1790 0 0 {name=l_XU4_5_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1820 0 0 {name=l_XU4_5_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 1800 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1820 0 0 {name=U4_6 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1850 0 0 {name=l_XU4_6_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 600 1820 0 1 {name=l_XU4_6_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 1790 0 0 {name=l_XU4_6_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 1820 0 0 {name=l_XU4_6_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 1800 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1820 0 0 {name=U4_7 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1850 0 0 {name=l_XU4_7_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 1020 1820 0 1 {name=l_XU4_7_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 1790 0 0 {name=l_XU4_7_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 1820 0 0 {name=l_XU4_7_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 1800 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1820 0 0 {name=U4_8 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1850 0 0 {name=l_XU4_8_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 1440 1820 0 1 {name=l_XU4_8_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 1790 0 0 {name=l_XU4_8_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 1820 0 0 {name=l_XU4_8_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 1800 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2080 0 0 {name=U4_9 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2110 0 0 {name=l_XU4_9_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 180 2080 0 1 {name=l_XU4_9_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 2050 0 0 {name=l_XU4_9_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 2080 0 0 {name=l_XU4_9_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 2060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2080 0 0 {name=U4_10 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2110 0 0 {name=l_XU4_10_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 600 2080 0 1 {name=l_XU4_10_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 2050 0 0 {name=l_XU4_10_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 2080 0 0 {name=l_XU4_10_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 2060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2080 0 0 {name=U4_11 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2110 0 0 {name=l_XU4_11_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 1020 2080 0 1 {name=l_XU4_11_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 2050 0 0 {name=l_XU4_11_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 2080 0 0 {name=l_XU4_11_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 2060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2080 0 0 {name=U4_12 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2110 0 0 {name=l_XU4_12_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 1440 2080 0 1 {name=l_XU4_12_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 2050 0 0 {name=l_XU4_12_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 2080 0 0 {name=l_XU4_12_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 2060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2340 0 0 {name=U4_13 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l_XU4_13_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 180 2340 0 1 {name=l_XU4_13_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 2310 0 0 {name=l_XU4_13_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 2340 0 0 {name=l_XU4_13_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 2320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2340 0 0 {name=U4_14 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=l_XU4_14_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 600 2340 0 1 {name=l_XU4_14_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 2310 0 0 {name=l_XU4_14_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 2340 0 0 {name=l_XU4_14_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 2320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2340 0 0 {name=U4_15 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=l_XU4_15_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 1020 2340 0 1 {name=l_XU4_15_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 2310 0 0 {name=l_XU4_15_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 2340 0 0 {name=l_XU4_15_B sig_type=std_logic lab=VDDA}
T {bit 4 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 2320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2340 0 0 {name=SA4 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2370 0 0 {name=l_XSA4_D sig_type=std_logic lab=FA}
C {lab_pin.sym} 1440 2340 0 1 {name=l_XSA4_G sig_type=std_logic lab=T4B}
C {lab_pin.sym} 1480 2310 0 0 {name=l_XSA4_S sig_type=std_logic lab=D4}
C {lab_pin.sym} 1480 2340 0 0 {name=l_XSA4_B sig_type=std_logic lab=VDDA}
T {bit 4 into FA when set, pushes CMP low} 1520 2320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=SB4 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2630 0 0 {name=l_XSB4_D sig_type=std_logic lab=FB}
C {lab_pin.sym} 180 2600 0 1 {name=l_XSB4_G sig_type=std_logic lab=T4}
C {lab_pin.sym} 220 2570 0 0 {name=l_XSB4_S sig_type=std_logic lab=D4}
C {lab_pin.sym} 220 2600 0 0 {name=l_XSB4_B sig_type=std_logic lab=VDDA}
T {bit 4 into FB when clear} 260 2580 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2600 0 0 {name=U5_0 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2630 0 0 {name=l_XU5_0_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 600 2600 0 1 {name=l_XU5_0_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 2570 0 0 {name=l_XU5_0_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 2600 0 0 {name=l_XU5_0_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 2580 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=U5_1 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2630 0 0 {name=l_XU5_1_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1020 2600 0 1 {name=l_XU5_1_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 2570 0 0 {name=l_XU5_1_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 2600 0 0 {name=l_XU5_1_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 2580 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2600 0 0 {name=U5_2 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2630 0 0 {name=l_XU5_2_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1440 2600 0 1 {name=l_XU5_2_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 2570 0 0 {name=l_XU5_2_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 2600 0 0 {name=l_XU5_2_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 2580 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2860 0 0 {name=U5_3 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2890 0 0 {name=l_XU5_3_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 180 2860 0 1 {name=l_XU5_3_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 2830 0 0 {name=l_XU5_3_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 2860 0 0 {name=l_XU5_3_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2860 0 0 {name=U5_4 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2890 0 0 {name=l_XU5_4_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 600 2860 0 1 {name=l_XU5_4_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 2830 0 0 {name=l_XU5_4_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 2860 0 0 {name=l_XU5_4_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2860 0 0 {name=U5_5 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2890 0 0 {name=l_XU5_5_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1020 2860 0 1 {name=l_XU5_5_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 2830 0 0 {name=l_XU5_5_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 2860 0 0 {name=l_XU5_5_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2860 0 0 {name=U5_6 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2890 0 0 {name=l_XU5_6_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1440 2860 0 1 {name=l_XU5_6_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 2830 0 0 {name=l_XU5_6_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 2860 0 0 {name=l_XU5_6_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3120 0 0 {name=U5_7 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3150 0 0 {name=l_XU5_7_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 180 3120 0 1 {name=l_XU5_7_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 3090 0 0 {name=l_XU5_7_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 3120 0 0 {name=l_XU5_7_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 3100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3120 0 0 {name=U5_8 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3150 0 0 {name=l_XU5_8_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 600 3120 0 1 {name=l_XU5_8_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 3090 0 0 {name=l_XU5_8_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 3120 0 0 {name=l_XU5_8_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 3100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3120 0 0 {name=U5_9 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3150 0 0 {name=l_XU5_9_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1020 3120 0 1 {name=l_XU5_9_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 3090 0 0 {name=l_XU5_9_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 3120 0 0 {name=l_XU5_9_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 3100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3120 0 0 {name=U5_10 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3150 0 0 {name=l_XU5_10_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1440 3120 0 1 {name=l_XU5_10_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 3090 0 0 {name=l_XU5_10_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 3120 0 0 {name=l_XU5_10_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 3100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3380 0 0 {name=U5_11 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3410 0 0 {name=l_XU5_11_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 180 3380 0 1 {name=l_XU5_11_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 3350 0 0 {name=l_XU5_11_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 3380 0 0 {name=l_XU5_11_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 3360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3380 0 0 {name=U5_12 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3410 0 0 {name=l_XU5_12_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 600 3380 0 1 {name=l_XU5_12_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 3350 0 0 {name=l_XU5_12_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 3380 0 0 {name=l_XU5_12_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 3360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3380 0 0 {name=U5_13 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3410 0 0 {name=l_XU5_13_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1020 3380 0 1 {name=l_XU5_13_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 3350 0 0 {name=l_XU5_13_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 3380 0 0 {name=l_XU5_13_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 3360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3380 0 0 {name=U5_14 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3410 0 0 {name=l_XU5_14_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1440 3380 0 1 {name=l_XU5_14_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 3350 0 0 {name=l_XU5_14_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 3380 0 0 {name=l_XU5_14_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 3360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3640 0 0 {name=U5_15 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3670 0 0 {name=l_XU5_15_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 180 3640 0 1 {name=l_XU5_15_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 3610 0 0 {name=l_XU5_15_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 3640 0 0 {name=l_XU5_15_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 3620 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3640 0 0 {name=U5_16 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3670 0 0 {name=l_XU5_16_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 600 3640 0 1 {name=l_XU5_16_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 3610 0 0 {name=l_XU5_16_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 3640 0 0 {name=l_XU5_16_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 3620 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3640 0 0 {name=U5_17 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3670 0 0 {name=l_XU5_17_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1020 3640 0 1 {name=l_XU5_17_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 3610 0 0 {name=l_XU5_17_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 3640 0 0 {name=l_XU5_17_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 3620 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3640 0 0 {name=U5_18 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3670 0 0 {name=l_XU5_18_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1440 3640 0 1 {name=l_XU5_18_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 3610 0 0 {name=l_XU5_18_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 3640 0 0 {name=l_XU5_18_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 3620 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3900 0 0 {name=U5_19 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3930 0 0 {name=l_XU5_19_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 180 3900 0 1 {name=l_XU5_19_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 3870 0 0 {name=l_XU5_19_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 3900 0 0 {name=l_XU5_19_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 3880 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3900 0 0 {name=U5_20 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3930 0 0 {name=l_XU5_20_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 600 3900 0 1 {name=l_XU5_20_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 3870 0 0 {name=l_XU5_20_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 3900 0 0 {name=l_XU5_20_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 3880 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3900 0 0 {name=U5_21 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3930 0 0 {name=l_XU5_21_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1020 3900 0 1 {name=l_XU5_21_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 3870 0 0 {name=l_XU5_21_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 3900 0 0 {name=l_XU5_21_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 3880 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3900 0 0 {name=U5_22 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3930 0 0 {name=l_XU5_22_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1440 3900 0 1 {name=l_XU5_22_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 3870 0 0 {name=l_XU5_22_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 3900 0 0 {name=l_XU5_22_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 3880 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4160 0 0 {name=U5_23 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4190 0 0 {name=l_XU5_23_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 180 4160 0 1 {name=l_XU5_23_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 4130 0 0 {name=l_XU5_23_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 4160 0 0 {name=l_XU5_23_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 4140 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4160 0 0 {name=U5_24 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4190 0 0 {name=l_XU5_24_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 600 4160 0 1 {name=l_XU5_24_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 4130 0 0 {name=l_XU5_24_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 4160 0 0 {name=l_XU5_24_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 4140 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4160 0 0 {name=U5_25 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4190 0 0 {name=l_XU5_25_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1020 4160 0 1 {name=l_XU5_25_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 4130 0 0 {name=l_XU5_25_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 4160 0 0 {name=l_XU5_25_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 4140 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 4160 0 0 {name=U5_26 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 4190 0 0 {name=l_XU5_26_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1440 4160 0 1 {name=l_XU5_26_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 4130 0 0 {name=l_XU5_26_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 4160 0 0 {name=l_XU5_26_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 4140 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4420 0 0 {name=U5_27 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4450 0 0 {name=l_XU5_27_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 180 4420 0 1 {name=l_XU5_27_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 4390 0 0 {name=l_XU5_27_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 4420 0 0 {name=l_XU5_27_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 4400 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4420 0 0 {name=U5_28 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4450 0 0 {name=l_XU5_28_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 600 4420 0 1 {name=l_XU5_28_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 640 4390 0 0 {name=l_XU5_28_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 4420 0 0 {name=l_XU5_28_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 680 4400 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4420 0 0 {name=U5_29 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4450 0 0 {name=l_XU5_29_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1020 4420 0 1 {name=l_XU5_29_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1060 4390 0 0 {name=l_XU5_29_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 4420 0 0 {name=l_XU5_29_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1100 4400 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 4420 0 0 {name=U5_30 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 4450 0 0 {name=l_XU5_30_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 1440 4420 0 1 {name=l_XU5_30_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 4390 0 0 {name=l_XU5_30_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 4420 0 0 {name=l_XU5_30_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 1520 4400 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4680 0 0 {name=U5_31 w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4710 0 0 {name=l_XU5_31_D sig_type=std_logic lab=D5}
C {lab_pin.sym} 180 4680 0 1 {name=l_XU5_31_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 220 4650 0 0 {name=l_XU5_31_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 4680 0 0 {name=l_XU5_31_B sig_type=std_logic lab=VDDA}
T {bit 5 unit, 1.1 nA, PMOS keeps its Vth at 125 C} 260 4660 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4680 0 0 {name=SA5 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4710 0 0 {name=l_XSA5_D sig_type=std_logic lab=FA}
C {lab_pin.sym} 600 4680 0 1 {name=l_XSA5_G sig_type=std_logic lab=T5B}
C {lab_pin.sym} 640 4650 0 0 {name=l_XSA5_S sig_type=std_logic lab=D5}
C {lab_pin.sym} 640 4680 0 0 {name=l_XSA5_B sig_type=std_logic lab=VDDA}
T {bit 5 into FA when set, pushes CMP low} 680 4660 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4680 0 0 {name=SB5 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4710 0 0 {name=l_XSB5_D sig_type=std_logic lab=FB}
C {lab_pin.sym} 1020 4680 0 1 {name=l_XSB5_G sig_type=std_logic lab=T5}
C {lab_pin.sym} 1060 4650 0 0 {name=l_XSB5_S sig_type=std_logic lab=D5}
C {lab_pin.sym} 1060 4680 0 0 {name=l_XSB5_B sig_type=std_logic lab=VDDA}
T {bit 5 into FB when clear} 1100 4660 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 4680 0 0 {name=UH w=0.3u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 4710 0 0 {name=l_XUH_D sig_type=std_logic lab=DH}
C {lab_pin.sym} 1440 4680 0 1 {name=l_XUH_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 4650 0 0 {name=l_XUH_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 4680 0 0 {name=l_XUH_B sig_type=std_logic lab=VDDA}
T {half-LSB cell, one unit on one side} 1520 4660 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4940 0 0 {name=SHB w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4970 0 0 {name=l_XSHB_D sig_type=std_logic lab=FB}
C {lab_pin.sym} 180 4940 0 1 {name=l_XSHB_G sig_type=std_logic lab=HALFB}
C {lab_pin.sym} 220 4910 0 0 {name=l_XSHB_S sig_type=std_logic lab=DH}
C {lab_pin.sym} 220 4940 0 0 {name=l_XSHB_B sig_type=std_logic lab=VDDA}
T {half cell into FB while calibrating} 260 4920 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4940 0 0 {name=SHD w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4970 0 0 {name=l_XSHD_D sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 600 4940 0 1 {name=l_XSHD_G sig_type=std_logic lab=HALF}
C {lab_pin.sym} 640 4910 0 0 {name=l_XSHD_S sig_type=std_logic lab=DH}
C {lab_pin.sym} 640 4940 0 0 {name=l_XSHD_B sig_type=std_logic lab=VDDA}
T {half cell to VSSA after done} 680 4920 0 0 0.22 0.22 {}
