v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drivers} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 80 0 0 {name=p3 lab=P}
C {iopin.sym} -200 120 0 0 {name=p4 lab=DONE}
C {iopin.sym} -200 160 0 0 {name=p5 lab=PRE}
C {iopin.sym} -200 200 0 0 {name=p6 lab=TRIM0}
C {iopin.sym} -200 240 0 0 {name=p7 lab=TRIM1}
C {iopin.sym} -200 280 0 0 {name=p8 lab=TRIM2}
C {iopin.sym} -200 320 0 0 {name=p9 lab=TRIM3}
C {iopin.sym} -200 360 0 0 {name=p10 lab=TRIM4}
C {iopin.sym} -200 400 0 0 {name=p11 lab=TRIM5}
C {iopin.sym} -200 440 0 0 {name=p12 lab=PH1}
C {iopin.sym} -200 480 0 0 {name=p13 lab=PH1B}
C {iopin.sym} -200 520 0 0 {name=p14 lab=PH2}
C {iopin.sym} -200 560 0 0 {name=p15 lab=PH2B}
C {iopin.sym} -200 600 0 0 {name=p16 lab=RST1}
C {iopin.sym} -200 640 0 0 {name=p17 lab=SEL1B}
C {iopin.sym} -200 680 0 0 {name=p18 lab=SEL2B}
C {iopin.sym} -200 720 0 0 {name=p19 lab=SEL2}
C {iopin.sym} -200 760 0 0 {name=p20 lab=SELCB}
C {iopin.sym} -200 800 0 0 {name=p21 lab=PREA}
C {iopin.sym} -200 840 0 0 {name=p22 lab=T0}
C {iopin.sym} -200 880 0 0 {name=p23 lab=T1}
C {iopin.sym} -200 920 0 0 {name=p24 lab=T2}
C {iopin.sym} -200 960 0 0 {name=p25 lab=T3}
C {iopin.sym} -200 1000 0 0 {name=p26 lab=T4}
C {iopin.sym} -200 1040 0 0 {name=p27 lab=T5}
C {iopin.sym} -200 1080 0 0 {name=p28 lab=T0B}
C {iopin.sym} -200 1120 0 0 {name=p29 lab=T1B}
C {iopin.sym} -200 1160 0 0 {name=p30 lab=T2B}
C {iopin.sym} -200 1200 0 0 {name=p31 lab=T3B}
C {iopin.sym} -200 1240 0 0 {name=p32 lab=T4B}
C {iopin.sym} -200 1280 0 0 {name=p33 lab=T5B}
C {iopin.sym} -200 1320 0 0 {name=p34 lab=HALF}
C {iopin.sym} -200 1360 0 0 {name=p35 lab=HALFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=I0N w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_XI0N_D sig_type=std_logic lab=PB}
C {lab_pin.sym} 180 0 0 1 {name=l_XI0N_G sig_type=std_logic lab=P}
C {lab_pin.sym} 220 30 0 0 {name=l_XI0N_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 0 0 0 {name=l_XI0N_B sig_type=std_logic lab=VSSA}
T {phase inverter, l=0.2u cuts leakage at 125 C} 260 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=I0P w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l_XI0P_D sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 0 0 1 {name=l_XI0P_G sig_type=std_logic lab=P}
C {lab_pin.sym} 640 -30 0 0 {name=l_XI0P_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 0 0 0 {name=l_XI0P_B sig_type=std_logic lab=VDDA}
T {phase inverter, PMOS twice as wide} 680 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=G1NA w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l_XG1NA_D sig_type=std_logic lab=A}
C {lab_pin.sym} 1020 0 0 1 {name=l_XG1NA_G sig_type=std_logic lab=P}
C {lab_pin.sym} 1060 30 0 0 {name=l_XG1NA_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 0 0 0 {name=l_XG1NA_B sig_type=std_logic lab=VSSA}
T {t1 side of the break-before-make latch} 1100 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=G1NB w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l_XG1NB_D sig_type=std_logic lab=A}
C {lab_pin.sym} 1440 0 0 1 {name=l_XG1NB_G sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1480 30 0 0 {name=l_XG1NB_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1480 0 0 0 {name=l_XG1NB_B sig_type=std_logic lab=VSSA}
T {t1 side of the break-before-make latch} 1520 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=G1PA w=1.2u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l_XG1PA_D sig_type=std_logic lab=G1M}
C {lab_pin.sym} 180 260 0 1 {name=l_XG1PA_G sig_type=std_logic lab=P}
C {lab_pin.sym} 220 230 0 0 {name=l_XG1PA_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 260 0 0 {name=l_XG1PA_B sig_type=std_logic lab=VDDA}
T {t1 side of the break-before-make latch, stacked PMOS four times as wide} 260 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=G1PB w=1.2u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l_XG1PB_D sig_type=std_logic lab=A}
C {lab_pin.sym} 600 260 0 1 {name=l_XG1PB_G sig_type=std_logic lab=PH2}
C {lab_pin.sym} 640 230 0 0 {name=l_XG1PB_S sig_type=std_logic lab=G1M}
C {lab_pin.sym} 640 260 0 0 {name=l_XG1PB_B sig_type=std_logic lab=VDDA}
T {t1 side of the break-before-make latch} 680 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=I1N w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l_XI1N_D sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1020 260 0 1 {name=l_XI1N_G sig_type=std_logic lab=A}
C {lab_pin.sym} 1060 290 0 0 {name=l_XI1N_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 260 0 0 {name=l_XI1N_B sig_type=std_logic lab=VSSA}
T {t1 PMOS gates, open first, l=0.2u cuts leakage at 125 C} 1100 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=I1P w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 290 0 0 {name=l_XI1P_D sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1440 260 0 1 {name=l_XI1P_G sig_type=std_logic lab=A}
C {lab_pin.sym} 1480 230 0 0 {name=l_XI1P_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 260 0 0 {name=l_XI1P_B sig_type=std_logic lab=VDDA}
T {t1 PMOS gates, open first, PMOS twice as wide} 1520 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=I2N w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_XI2N_D sig_type=std_logic lab=PH1}
C {lab_pin.sym} 180 520 0 1 {name=l_XI2N_G sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 220 550 0 0 {name=l_XI2N_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 520 0 0 {name=l_XI2N_B sig_type=std_logic lab=VSSA}
T {t1 NMOS gate, feeds back, l=0.2u cuts leakage at 125 C} 260 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=I2P w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 550 0 0 {name=l_XI2P_D sig_type=std_logic lab=PH1}
C {lab_pin.sym} 600 520 0 1 {name=l_XI2P_G sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 640 490 0 0 {name=l_XI2P_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 520 0 0 {name=l_XI2P_B sig_type=std_logic lab=VDDA}
T {t1 NMOS gate, feeds back, PMOS twice as wide} 680 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=G2NA w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l_XG2NA_D sig_type=std_logic lab=B}
C {lab_pin.sym} 1020 520 0 1 {name=l_XG2NA_G sig_type=std_logic lab=PB}
C {lab_pin.sym} 1060 550 0 0 {name=l_XG2NA_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 520 0 0 {name=l_XG2NA_B sig_type=std_logic lab=VSSA}
T {t2 side of the break-before-make latch} 1100 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=G2NB w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 490 0 0 {name=l_XG2NB_D sig_type=std_logic lab=B}
C {lab_pin.sym} 1440 520 0 1 {name=l_XG2NB_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1480 550 0 0 {name=l_XG2NB_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1480 520 0 0 {name=l_XG2NB_B sig_type=std_logic lab=VSSA}
T {t2 side of the break-before-make latch} 1520 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=G2PA w=1.2u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l_XG2PA_D sig_type=std_logic lab=G2M}
C {lab_pin.sym} 180 780 0 1 {name=l_XG2PA_G sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 750 0 0 {name=l_XG2PA_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 780 0 0 {name=l_XG2PA_B sig_type=std_logic lab=VDDA}
T {t2 side of the break-before-make latch, stacked PMOS four times as wide} 260 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 780 0 0 {name=G2PB w=1.2u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 810 0 0 {name=l_XG2PB_D sig_type=std_logic lab=B}
C {lab_pin.sym} 600 780 0 1 {name=l_XG2PB_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 640 750 0 0 {name=l_XG2PB_S sig_type=std_logic lab=G2M}
C {lab_pin.sym} 640 780 0 0 {name=l_XG2PB_B sig_type=std_logic lab=VDDA}
T {t2 side of the break-before-make latch} 680 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=I3N w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l_XI3N_D sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1020 780 0 1 {name=l_XI3N_G sig_type=std_logic lab=B}
C {lab_pin.sym} 1060 810 0 0 {name=l_XI3N_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 780 0 0 {name=l_XI3N_B sig_type=std_logic lab=VSSA}
T {t2 PMOS gates, l=0.2u cuts leakage at 125 C} 1100 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 780 0 0 {name=I3P w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 810 0 0 {name=l_XI3P_D sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1440 780 0 1 {name=l_XI3P_G sig_type=std_logic lab=B}
C {lab_pin.sym} 1480 750 0 0 {name=l_XI3P_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 780 0 0 {name=l_XI3P_B sig_type=std_logic lab=VDDA}
T {t2 PMOS gates, PMOS twice as wide} 1520 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=I4N w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l_XI4N_D sig_type=std_logic lab=PH2}
C {lab_pin.sym} 180 1040 0 1 {name=l_XI4N_G sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 220 1070 0 0 {name=l_XI4N_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 1040 0 0 {name=l_XI4N_B sig_type=std_logic lab=VSSA}
T {t2 gate, feeds back, l=0.2u cuts leakage at 125 C} 260 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1040 0 0 {name=I4P w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l_XI4P_D sig_type=std_logic lab=PH2}
C {lab_pin.sym} 600 1040 0 1 {name=l_XI4P_G sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 640 1010 0 0 {name=l_XI4P_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 1040 0 0 {name=l_XI4P_B sig_type=std_logic lab=VDDA}
T {t2 gate, feeds back, PMOS twice as wide} 680 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=I5N w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l_XI5N_D sig_type=std_logic lab=HALF}
C {lab_pin.sym} 1020 1040 0 1 {name=l_XI5N_G sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1060 1070 0 0 {name=l_XI5N_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 1040 0 0 {name=l_XI5N_B sig_type=std_logic lab=VSSA}
T {half cell on while calibrating, l=0.2u cuts leakage at 125 C} 1100 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1040 0 0 {name=I5P w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 0 {name=l_XI5P_D sig_type=std_logic lab=HALF}
C {lab_pin.sym} 1440 1040 0 1 {name=l_XI5P_G sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1480 1010 0 0 {name=l_XI5P_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 1040 0 0 {name=l_XI5P_B sig_type=std_logic lab=VDDA}
T {half cell on while calibrating, PMOS twice as wide} 1520 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=I6N w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l_XI6N_D sig_type=std_logic lab=HALFB}
C {lab_pin.sym} 180 1300 0 1 {name=l_XI6N_G sig_type=std_logic lab=HALF}
C {lab_pin.sym} 220 1330 0 0 {name=l_XI6N_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 1300 0 0 {name=l_XI6N_B sig_type=std_logic lab=VSSA}
T {done, buffered, l=0.2u cuts leakage at 125 C} 260 1280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1300 0 0 {name=I6P w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1330 0 0 {name=l_XI6P_D sig_type=std_logic lab=HALFB}
C {lab_pin.sym} 600 1300 0 1 {name=l_XI6P_G sig_type=std_logic lab=HALF}
C {lab_pin.sym} 640 1270 0 0 {name=l_XI6P_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 1300 0 0 {name=l_XI6P_B sig_type=std_logic lab=VDDA}
T {done, buffered, PMOS twice as wide} 680 1280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 0 {name=G3NA w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l_XG3NA_D sig_type=std_logic lab=RST1}
C {lab_pin.sym} 1020 1300 0 1 {name=l_XG3NA_G sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1060 1330 0 0 {name=l_XG3NA_S sig_type=std_logic lab=G3M}
C {lab_pin.sym} 1060 1300 0 0 {name=l_XG3NA_B sig_type=std_logic lab=VSSA}
T {S1 closed in t2 and while calibrating, stacked NMOS twice as wide} 1100 1280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1300 0 0 {name=G3NB w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 0 {name=l_XG3NB_D sig_type=std_logic lab=G3M}
C {lab_pin.sym} 1440 1300 0 1 {name=l_XG3NB_G sig_type=std_logic lab=HALFB}
C {lab_pin.sym} 1480 1330 0 0 {name=l_XG3NB_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1480 1300 0 0 {name=l_XG3NB_B sig_type=std_logic lab=VSSA}
T {S1 closed in t2 and while calibrating} 1520 1280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1560 0 0 {name=G3PA w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1590 0 0 {name=l_XG3PA_D sig_type=std_logic lab=RST1}
C {lab_pin.sym} 180 1560 0 1 {name=l_XG3PA_G sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 220 1530 0 0 {name=l_XG3PA_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1560 0 0 {name=l_XG3PA_B sig_type=std_logic lab=VDDA}
T {S1 closed in t2 and while calibrating} 260 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1560 0 0 {name=G3PB w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1590 0 0 {name=l_XG3PB_D sig_type=std_logic lab=RST1}
C {lab_pin.sym} 600 1560 0 1 {name=l_XG3PB_G sig_type=std_logic lab=HALFB}
C {lab_pin.sym} 640 1530 0 0 {name=l_XG3PB_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 1560 0 0 {name=l_XG3PB_B sig_type=std_logic lab=VDDA}
T {S1 closed in t2 and while calibrating} 680 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1560 0 0 {name=G4NA w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l_XG4NA_D sig_type=std_logic lab=SEL1B}
C {lab_pin.sym} 1020 1560 0 1 {name=l_XG4NA_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1060 1590 0 0 {name=l_XG4NA_S sig_type=std_logic lab=G4M}
C {lab_pin.sym} 1060 1560 0 0 {name=l_XG4NA_B sig_type=std_logic lab=VSSA}
T {mux select VC1, stacked NMOS twice as wide} 1100 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1560 0 0 {name=G4NB w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1530 0 0 {name=l_XG4NB_D sig_type=std_logic lab=G4M}
C {lab_pin.sym} 1440 1560 0 1 {name=l_XG4NB_G sig_type=std_logic lab=HALFB}
C {lab_pin.sym} 1480 1590 0 0 {name=l_XG4NB_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1480 1560 0 0 {name=l_XG4NB_B sig_type=std_logic lab=VSSA}
T {mux select VC1} 1520 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1820 0 0 {name=G4PA w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1850 0 0 {name=l_XG4PA_D sig_type=std_logic lab=SEL1B}
C {lab_pin.sym} 180 1820 0 1 {name=l_XG4PA_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 220 1790 0 0 {name=l_XG4PA_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1820 0 0 {name=l_XG4PA_B sig_type=std_logic lab=VDDA}
T {mux select VC1} 260 1800 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1820 0 0 {name=G4PB w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1850 0 0 {name=l_XG4PB_D sig_type=std_logic lab=SEL1B}
C {lab_pin.sym} 600 1820 0 1 {name=l_XG4PB_G sig_type=std_logic lab=HALFB}
C {lab_pin.sym} 640 1790 0 0 {name=l_XG4PB_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 1820 0 0 {name=l_XG4PB_B sig_type=std_logic lab=VDDA}
T {mux select VC1} 680 1800 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1820 0 0 {name=G5NA w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 0 {name=l_XG5NA_D sig_type=std_logic lab=SEL2B}
C {lab_pin.sym} 1020 1820 0 1 {name=l_XG5NA_G sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1060 1850 0 0 {name=l_XG5NA_S sig_type=std_logic lab=G5M}
C {lab_pin.sym} 1060 1820 0 0 {name=l_XG5NA_B sig_type=std_logic lab=VSSA}
T {mux select VC2, stacked NMOS twice as wide} 1100 1800 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1820 0 0 {name=G5NB w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1790 0 0 {name=l_XG5NB_D sig_type=std_logic lab=G5M}
C {lab_pin.sym} 1440 1820 0 1 {name=l_XG5NB_G sig_type=std_logic lab=HALFB}
C {lab_pin.sym} 1480 1850 0 0 {name=l_XG5NB_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1480 1820 0 0 {name=l_XG5NB_B sig_type=std_logic lab=VSSA}
T {mux select VC2} 1520 1800 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2080 0 0 {name=G5PA w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2110 0 0 {name=l_XG5PA_D sig_type=std_logic lab=SEL2B}
C {lab_pin.sym} 180 2080 0 1 {name=l_XG5PA_G sig_type=std_logic lab=PH2}
C {lab_pin.sym} 220 2050 0 0 {name=l_XG5PA_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 2080 0 0 {name=l_XG5PA_B sig_type=std_logic lab=VDDA}
T {mux select VC2} 260 2060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2080 0 0 {name=G5PB w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2110 0 0 {name=l_XG5PB_D sig_type=std_logic lab=SEL2B}
C {lab_pin.sym} 600 2080 0 1 {name=l_XG5PB_G sig_type=std_logic lab=HALFB}
C {lab_pin.sym} 640 2050 0 0 {name=l_XG5PB_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 2080 0 0 {name=l_XG5PB_B sig_type=std_logic lab=VDDA}
T {mux select VC2} 680 2060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2080 0 0 {name=I7N w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 0 {name=l_XI7N_D sig_type=std_logic lab=SELCB}
C {lab_pin.sym} 1020 2080 0 1 {name=l_XI7N_G sig_type=std_logic lab=HALF}
C {lab_pin.sym} 1060 2110 0 0 {name=l_XI7N_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 2080 0 0 {name=l_XI7N_B sig_type=std_logic lab=VSSA}
T {mux select VBE1 while calibrating, l=0.2u cuts leakage at 125 C} 1100 2060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2080 0 0 {name=I7P w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2110 0 0 {name=l_XI7P_D sig_type=std_logic lab=SELCB}
C {lab_pin.sym} 1440 2080 0 1 {name=l_XI7P_G sig_type=std_logic lab=HALF}
C {lab_pin.sym} 1480 2050 0 0 {name=l_XI7P_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 2080 0 0 {name=l_XI7P_B sig_type=std_logic lab=VDDA}
T {mux select VBE1 while calibrating, PMOS twice as wide} 1520 2060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2340 0 0 {name=I10N w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l_XI10N_D sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 180 2340 0 1 {name=l_XI10N_G sig_type=std_logic lab=SEL2B}
C {lab_pin.sym} 220 2370 0 0 {name=l_XI10N_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 2340 0 0 {name=l_XI10N_B sig_type=std_logic lab=VSSA}
T {mux select VC2 for the NMOS half, l=0.2u cuts leakage at 125 C} 260 2320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2340 0 0 {name=I10P w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=l_XI10P_D sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 600 2340 0 1 {name=l_XI10P_G sig_type=std_logic lab=SEL2B}
C {lab_pin.sym} 640 2310 0 0 {name=l_XI10P_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 2340 0 0 {name=l_XI10P_B sig_type=std_logic lab=VDDA}
T {mux select VC2 for the NMOS half, PMOS twice as wide} 680 2320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2340 0 0 {name=I8N w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2310 0 0 {name=l_XI8N_D sig_type=std_logic lab=PREN}
C {lab_pin.sym} 1020 2340 0 1 {name=l_XI8N_G sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1060 2370 0 0 {name=l_XI8N_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 2340 0 0 {name=l_XI8N_B sig_type=std_logic lab=VSSA}
T {pre-set buffer, l=0.2u cuts leakage at 125 C} 1100 2320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2340 0 0 {name=I8P w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2370 0 0 {name=l_XI8P_D sig_type=std_logic lab=PREN}
C {lab_pin.sym} 1440 2340 0 1 {name=l_XI8P_G sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1480 2310 0 0 {name=l_XI8P_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 2340 0 0 {name=l_XI8P_B sig_type=std_logic lab=VDDA}
T {pre-set buffer, PMOS twice as wide} 1520 2320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=I9N w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l_XI9N_D sig_type=std_logic lab=PREA}
C {lab_pin.sym} 180 2600 0 1 {name=l_XI9N_G sig_type=std_logic lab=PREN}
C {lab_pin.sym} 220 2630 0 0 {name=l_XI9N_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 2600 0 0 {name=l_XI9N_B sig_type=std_logic lab=VSSA}
T {pre-set buffer, l=0.2u cuts leakage at 125 C} 260 2580 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2600 0 0 {name=I9P w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2630 0 0 {name=l_XI9P_D sig_type=std_logic lab=PREA}
C {lab_pin.sym} 600 2600 0 1 {name=l_XI9P_G sig_type=std_logic lab=PREN}
C {lab_pin.sym} 640 2570 0 0 {name=l_XI9P_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 2600 0 0 {name=l_XI9P_B sig_type=std_logic lab=VDDA}
T {pre-set buffer, PMOS twice as wide} 680 2580 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=T0AN w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l_XT0AN_D sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1020 2600 0 1 {name=l_XT0AN_G sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1060 2630 0 0 {name=l_XT0AN_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 2600 0 0 {name=l_XT0AN_B sig_type=std_logic lab=VSSA}
T {trim bit 0 complement, l=0.2u cuts leakage at 125 C} 1100 2580 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2600 0 0 {name=T0AP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2630 0 0 {name=l_XT0AP_D sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1440 2600 0 1 {name=l_XT0AP_G sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1480 2570 0 0 {name=l_XT0AP_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 2600 0 0 {name=l_XT0AP_B sig_type=std_logic lab=VDDA}
T {trim bit 0 complement, PMOS twice as wide} 1520 2580 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2860 0 0 {name=T0BN w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2830 0 0 {name=l_XT0BN_D sig_type=std_logic lab=T0}
C {lab_pin.sym} 180 2860 0 1 {name=l_XT0BN_G sig_type=std_logic lab=T0B}
C {lab_pin.sym} 220 2890 0 0 {name=l_XT0BN_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 2860 0 0 {name=l_XT0BN_B sig_type=std_logic lab=VSSA}
T {trim bit 0, l=0.2u cuts leakage at 125 C} 260 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2860 0 0 {name=T0BP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2890 0 0 {name=l_XT0BP_D sig_type=std_logic lab=T0}
C {lab_pin.sym} 600 2860 0 1 {name=l_XT0BP_G sig_type=std_logic lab=T0B}
C {lab_pin.sym} 640 2830 0 0 {name=l_XT0BP_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 2860 0 0 {name=l_XT0BP_B sig_type=std_logic lab=VDDA}
T {trim bit 0, PMOS twice as wide} 680 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2860 0 0 {name=T1AN w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 0 {name=l_XT1AN_D sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1020 2860 0 1 {name=l_XT1AN_G sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1060 2890 0 0 {name=l_XT1AN_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 2860 0 0 {name=l_XT1AN_B sig_type=std_logic lab=VSSA}
T {trim bit 1 complement, l=0.2u cuts leakage at 125 C} 1100 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2860 0 0 {name=T1AP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2890 0 0 {name=l_XT1AP_D sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1440 2860 0 1 {name=l_XT1AP_G sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1480 2830 0 0 {name=l_XT1AP_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 2860 0 0 {name=l_XT1AP_B sig_type=std_logic lab=VDDA}
T {trim bit 1 complement, PMOS twice as wide} 1520 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3120 0 0 {name=T1BN w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3090 0 0 {name=l_XT1BN_D sig_type=std_logic lab=T1}
C {lab_pin.sym} 180 3120 0 1 {name=l_XT1BN_G sig_type=std_logic lab=T1B}
C {lab_pin.sym} 220 3150 0 0 {name=l_XT1BN_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 3120 0 0 {name=l_XT1BN_B sig_type=std_logic lab=VSSA}
T {trim bit 1, l=0.2u cuts leakage at 125 C} 260 3100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3120 0 0 {name=T1BP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3150 0 0 {name=l_XT1BP_D sig_type=std_logic lab=T1}
C {lab_pin.sym} 600 3120 0 1 {name=l_XT1BP_G sig_type=std_logic lab=T1B}
C {lab_pin.sym} 640 3090 0 0 {name=l_XT1BP_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 3120 0 0 {name=l_XT1BP_B sig_type=std_logic lab=VDDA}
T {trim bit 1, PMOS twice as wide} 680 3100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3120 0 0 {name=T2AN w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3090 0 0 {name=l_XT2AN_D sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1020 3120 0 1 {name=l_XT2AN_G sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1060 3150 0 0 {name=l_XT2AN_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 3120 0 0 {name=l_XT2AN_B sig_type=std_logic lab=VSSA}
T {trim bit 2 complement, l=0.2u cuts leakage at 125 C} 1100 3100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3120 0 0 {name=T2AP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3150 0 0 {name=l_XT2AP_D sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1440 3120 0 1 {name=l_XT2AP_G sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1480 3090 0 0 {name=l_XT2AP_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 3120 0 0 {name=l_XT2AP_B sig_type=std_logic lab=VDDA}
T {trim bit 2 complement, PMOS twice as wide} 1520 3100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3380 0 0 {name=T2BN w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3350 0 0 {name=l_XT2BN_D sig_type=std_logic lab=T2}
C {lab_pin.sym} 180 3380 0 1 {name=l_XT2BN_G sig_type=std_logic lab=T2B}
C {lab_pin.sym} 220 3410 0 0 {name=l_XT2BN_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 3380 0 0 {name=l_XT2BN_B sig_type=std_logic lab=VSSA}
T {trim bit 2, l=0.2u cuts leakage at 125 C} 260 3360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3380 0 0 {name=T2BP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3410 0 0 {name=l_XT2BP_D sig_type=std_logic lab=T2}
C {lab_pin.sym} 600 3380 0 1 {name=l_XT2BP_G sig_type=std_logic lab=T2B}
C {lab_pin.sym} 640 3350 0 0 {name=l_XT2BP_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 3380 0 0 {name=l_XT2BP_B sig_type=std_logic lab=VDDA}
T {trim bit 2, PMOS twice as wide} 680 3360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3380 0 0 {name=T3AN w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3350 0 0 {name=l_XT3AN_D sig_type=std_logic lab=T3B}
C {lab_pin.sym} 1020 3380 0 1 {name=l_XT3AN_G sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1060 3410 0 0 {name=l_XT3AN_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 3380 0 0 {name=l_XT3AN_B sig_type=std_logic lab=VSSA}
T {trim bit 3 complement, l=0.2u cuts leakage at 125 C} 1100 3360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3380 0 0 {name=T3AP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3410 0 0 {name=l_XT3AP_D sig_type=std_logic lab=T3B}
C {lab_pin.sym} 1440 3380 0 1 {name=l_XT3AP_G sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1480 3350 0 0 {name=l_XT3AP_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 3380 0 0 {name=l_XT3AP_B sig_type=std_logic lab=VDDA}
T {trim bit 3 complement, PMOS twice as wide} 1520 3360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3640 0 0 {name=T3BN w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3610 0 0 {name=l_XT3BN_D sig_type=std_logic lab=T3}
C {lab_pin.sym} 180 3640 0 1 {name=l_XT3BN_G sig_type=std_logic lab=T3B}
C {lab_pin.sym} 220 3670 0 0 {name=l_XT3BN_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 3640 0 0 {name=l_XT3BN_B sig_type=std_logic lab=VSSA}
T {trim bit 3, l=0.2u cuts leakage at 125 C} 260 3620 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3640 0 0 {name=T3BP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3670 0 0 {name=l_XT3BP_D sig_type=std_logic lab=T3}
C {lab_pin.sym} 600 3640 0 1 {name=l_XT3BP_G sig_type=std_logic lab=T3B}
C {lab_pin.sym} 640 3610 0 0 {name=l_XT3BP_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 3640 0 0 {name=l_XT3BP_B sig_type=std_logic lab=VDDA}
T {trim bit 3, PMOS twice as wide} 680 3620 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3640 0 0 {name=T4AN w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3610 0 0 {name=l_XT4AN_D sig_type=std_logic lab=T4B}
C {lab_pin.sym} 1020 3640 0 1 {name=l_XT4AN_G sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1060 3670 0 0 {name=l_XT4AN_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 3640 0 0 {name=l_XT4AN_B sig_type=std_logic lab=VSSA}
T {trim bit 4 complement, l=0.2u cuts leakage at 125 C} 1100 3620 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3640 0 0 {name=T4AP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3670 0 0 {name=l_XT4AP_D sig_type=std_logic lab=T4B}
C {lab_pin.sym} 1440 3640 0 1 {name=l_XT4AP_G sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1480 3610 0 0 {name=l_XT4AP_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 3640 0 0 {name=l_XT4AP_B sig_type=std_logic lab=VDDA}
T {trim bit 4 complement, PMOS twice as wide} 1520 3620 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3900 0 0 {name=T4BN w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3870 0 0 {name=l_XT4BN_D sig_type=std_logic lab=T4}
C {lab_pin.sym} 180 3900 0 1 {name=l_XT4BN_G sig_type=std_logic lab=T4B}
C {lab_pin.sym} 220 3930 0 0 {name=l_XT4BN_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 3900 0 0 {name=l_XT4BN_B sig_type=std_logic lab=VSSA}
T {trim bit 4, l=0.2u cuts leakage at 125 C} 260 3880 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3900 0 0 {name=T4BP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3930 0 0 {name=l_XT4BP_D sig_type=std_logic lab=T4}
C {lab_pin.sym} 600 3900 0 1 {name=l_XT4BP_G sig_type=std_logic lab=T4B}
C {lab_pin.sym} 640 3870 0 0 {name=l_XT4BP_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 3900 0 0 {name=l_XT4BP_B sig_type=std_logic lab=VDDA}
T {trim bit 4, PMOS twice as wide} 680 3880 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3900 0 0 {name=T5AN w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3870 0 0 {name=l_XT5AN_D sig_type=std_logic lab=T5B}
C {lab_pin.sym} 1020 3900 0 1 {name=l_XT5AN_G sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 1060 3930 0 0 {name=l_XT5AN_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 3900 0 0 {name=l_XT5AN_B sig_type=std_logic lab=VSSA}
T {trim bit 5 complement, l=0.2u cuts leakage at 125 C} 1100 3880 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3900 0 0 {name=T5AP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3930 0 0 {name=l_XT5AP_D sig_type=std_logic lab=T5B}
C {lab_pin.sym} 1440 3900 0 1 {name=l_XT5AP_G sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 1480 3870 0 0 {name=l_XT5AP_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 3900 0 0 {name=l_XT5AP_B sig_type=std_logic lab=VDDA}
T {trim bit 5 complement, PMOS twice as wide} 1520 3880 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4160 0 0 {name=T5BN w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4130 0 0 {name=l_XT5BN_D sig_type=std_logic lab=T5}
C {lab_pin.sym} 180 4160 0 1 {name=l_XT5BN_G sig_type=std_logic lab=T5B}
C {lab_pin.sym} 220 4190 0 0 {name=l_XT5BN_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 4160 0 0 {name=l_XT5BN_B sig_type=std_logic lab=VSSA}
T {trim bit 5, l=0.2u cuts leakage at 125 C} 260 4140 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4160 0 0 {name=T5BP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4190 0 0 {name=l_XT5BP_D sig_type=std_logic lab=T5}
C {lab_pin.sym} 600 4160 0 1 {name=l_XT5BP_G sig_type=std_logic lab=T5B}
C {lab_pin.sym} 640 4130 0 0 {name=l_XT5BP_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 4160 0 0 {name=l_XT5BP_B sig_type=std_logic lab=VDDA}
T {trim bit 5, PMOS twice as wide} 680 4140 0 0 0.22 0.22 {}
C {capa.sym} 200 4420 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 4390 0 0 {name=l_CW1_p sig_type=std_logic lab=P}
C {lab_pin.sym} 200 4450 0 0 {name=l_CW1_m sig_type=std_logic lab=VSSA}
T {estimated wire load, logic to drivers} 260 4400 0 0 0.22 0.22 {}
C {capa.sym} 620 4420 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 4390 0 0 {name=l_CW2_p sig_type=std_logic lab=DONE}
C {lab_pin.sym} 620 4450 0 0 {name=l_CW2_m sig_type=std_logic lab=VSSA}
T {estimated wire load, logic to drivers} 680 4400 0 0 0.22 0.22 {}
C {capa.sym} 1040 4420 0 0 {name=CW3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 4390 0 0 {name=l_CW3_p sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1040 4450 0 0 {name=l_CW3_m sig_type=std_logic lab=VSSA}
T {estimated wire load, logic to drivers} 1100 4400 0 0 0.22 0.22 {}
C {capa.sym} 1460 4420 0 0 {name=CW4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 4390 0 0 {name=l_CW4_p sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1460 4450 0 0 {name=l_CW4_m sig_type=std_logic lab=VSSA}
T {estimated wire load, logic to drivers} 1520 4400 0 0 0.22 0.22 {}
C {capa.sym} 200 4680 0 0 {name=CW5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 4650 0 0 {name=l_CW5_p sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 200 4710 0 0 {name=l_CW5_m sig_type=std_logic lab=VSSA}
T {estimated wire load, logic to drivers} 260 4660 0 0 0.22 0.22 {}
C {capa.sym} 620 4680 0 0 {name=CW6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 4650 0 0 {name=l_CW6_p sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 620 4710 0 0 {name=l_CW6_m sig_type=std_logic lab=VSSA}
T {estimated wire load, logic to drivers} 680 4660 0 0 0.22 0.22 {}
C {capa.sym} 1040 4680 0 0 {name=CW7 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 4650 0 0 {name=l_CW7_p sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1040 4710 0 0 {name=l_CW7_m sig_type=std_logic lab=VSSA}
T {estimated wire load, logic to drivers} 1100 4660 0 0 0.22 0.22 {}
C {capa.sym} 1460 4680 0 0 {name=CW8 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 4650 0 0 {name=l_CW8_p sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1460 4710 0 0 {name=l_CW8_m sig_type=std_logic lab=VSSA}
T {estimated wire load, logic to drivers} 1520 4660 0 0 0.22 0.22 {}
C {capa.sym} 200 4940 0 0 {name=CW9 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 4910 0 0 {name=l_CW9_p sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 200 4970 0 0 {name=l_CW9_m sig_type=std_logic lab=VSSA}
T {estimated wire load, logic to drivers} 260 4920 0 0 0.22 0.22 {}
C {capa.sym} 620 4940 0 0 {name=CW10 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 4910 0 0 {name=l_CW10_p sig_type=std_logic lab=PH1}
C {lab_pin.sym} 620 4970 0 0 {name=l_CW10_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to sense} 680 4920 0 0 0.22 0.22 {}
C {capa.sym} 1040 4940 0 0 {name=CW11 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 4910 0 0 {name=l_CW11_p sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1040 4970 0 0 {name=l_CW11_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to sense} 1100 4920 0 0 0.22 0.22 {}
C {capa.sym} 1460 4940 0 0 {name=CW12 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 4910 0 0 {name=l_CW12_p sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1460 4970 0 0 {name=l_CW12_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to sense} 1520 4920 0 0 0.22 0.22 {}
C {capa.sym} 200 5200 0 0 {name=CW13 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 5170 0 0 {name=l_CW13_p sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 200 5230 0 0 {name=l_CW13_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to sense} 260 5180 0 0 0.22 0.22 {}
C {capa.sym} 620 5200 0 0 {name=CW14 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 5170 0 0 {name=l_CW14_p sig_type=std_logic lab=RST1}
C {lab_pin.sym} 620 5230 0 0 {name=l_CW14_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to sense} 680 5180 0 0 0.22 0.22 {}
C {capa.sym} 1040 5200 0 0 {name=CW15 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 5170 0 0 {name=l_CW15_p sig_type=std_logic lab=SEL1B}
C {lab_pin.sym} 1040 5230 0 0 {name=l_CW15_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 1100 5180 0 0 0.22 0.22 {}
C {capa.sym} 1460 5200 0 0 {name=CW16 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 5170 0 0 {name=l_CW16_p sig_type=std_logic lab=SEL2B}
C {lab_pin.sym} 1460 5230 0 0 {name=l_CW16_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 1520 5180 0 0 0.22 0.22 {}
C {capa.sym} 200 5460 0 0 {name=CW17 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 5430 0 0 {name=l_CW17_p sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 200 5490 0 0 {name=l_CW17_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 260 5440 0 0 0.22 0.22 {}
C {capa.sym} 620 5460 0 0 {name=CW18 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 5430 0 0 {name=l_CW18_p sig_type=std_logic lab=SELCB}
C {lab_pin.sym} 620 5490 0 0 {name=l_CW18_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 680 5440 0 0 0.22 0.22 {}
C {capa.sym} 1040 5460 0 0 {name=CW19 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 5430 0 0 {name=l_CW19_p sig_type=std_logic lab=HALF}
C {lab_pin.sym} 1040 5490 0 0 {name=l_CW19_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 1100 5440 0 0 0.22 0.22 {}
C {capa.sym} 1460 5460 0 0 {name=CW20 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 5430 0 0 {name=l_CW20_p sig_type=std_logic lab=HALFB}
C {lab_pin.sym} 1460 5490 0 0 {name=l_CW20_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 1520 5440 0 0 0.22 0.22 {}
C {capa.sym} 200 5720 0 0 {name=CW21 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 5690 0 0 {name=l_CW21_p sig_type=std_logic lab=T0}
C {lab_pin.sym} 200 5750 0 0 {name=l_CW21_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 260 5700 0 0 0.22 0.22 {}
C {capa.sym} 620 5720 0 0 {name=CW22 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 5690 0 0 {name=l_CW22_p sig_type=std_logic lab=T1}
C {lab_pin.sym} 620 5750 0 0 {name=l_CW22_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 680 5700 0 0 0.22 0.22 {}
C {capa.sym} 1040 5720 0 0 {name=CW23 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 5690 0 0 {name=l_CW23_p sig_type=std_logic lab=T2}
C {lab_pin.sym} 1040 5750 0 0 {name=l_CW23_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 1100 5700 0 0 0.22 0.22 {}
C {capa.sym} 1460 5720 0 0 {name=CW24 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 5690 0 0 {name=l_CW24_p sig_type=std_logic lab=T3}
C {lab_pin.sym} 1460 5750 0 0 {name=l_CW24_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 1520 5700 0 0 0.22 0.22 {}
C {capa.sym} 200 5980 0 0 {name=CW25 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 5950 0 0 {name=l_CW25_p sig_type=std_logic lab=T4}
C {lab_pin.sym} 200 6010 0 0 {name=l_CW25_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 260 5960 0 0 0.22 0.22 {}
C {capa.sym} 620 5980 0 0 {name=CW26 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 5950 0 0 {name=l_CW26_p sig_type=std_logic lab=T5}
C {lab_pin.sym} 620 6010 0 0 {name=l_CW26_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 680 5960 0 0 0.22 0.22 {}
C {capa.sym} 1040 5980 0 0 {name=CW27 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 5950 0 0 {name=l_CW27_p sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1040 6010 0 0 {name=l_CW27_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 1100 5960 0 0 0.22 0.22 {}
C {capa.sym} 1460 5980 0 0 {name=CW28 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 5950 0 0 {name=l_CW28_p sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1460 6010 0 0 {name=l_CW28_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 1520 5960 0 0 0.22 0.22 {}
C {capa.sym} 200 6240 0 0 {name=CW29 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 6210 0 0 {name=l_CW29_p sig_type=std_logic lab=T2B}
C {lab_pin.sym} 200 6270 0 0 {name=l_CW29_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 260 6220 0 0 0.22 0.22 {}
C {capa.sym} 620 6240 0 0 {name=CW30 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 6210 0 0 {name=l_CW30_p sig_type=std_logic lab=T3B}
C {lab_pin.sym} 620 6270 0 0 {name=l_CW30_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 680 6220 0 0 0.22 0.22 {}
C {capa.sym} 1040 6240 0 0 {name=CW31 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 6210 0 0 {name=l_CW31_p sig_type=std_logic lab=T4B}
C {lab_pin.sym} 1040 6270 0 0 {name=l_CW31_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 1100 6220 0 0 0.22 0.22 {}
C {capa.sym} 1460 6240 0 0 {name=CW32 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 6210 0 0 {name=l_CW32_p sig_type=std_logic lab=T5B}
C {lab_pin.sym} 1460 6270 0 0 {name=l_CW32_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core} 1520 6220 0 0 0.22 0.22 {}
C {capa.sym} 200 6500 0 0 {name=CW33 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 6470 0 0 {name=l_CW33_p sig_type=std_logic lab=PREA}
C {lab_pin.sym} 200 6530 0 0 {name=l_CW33_m sig_type=std_logic lab=VSSA}
T {estimated wire load, drivers to core and Schmitt} 260 6480 0 0 0.22 0.22 {}
