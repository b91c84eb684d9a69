v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 80 0 0 {name=p3 lab=IB2}
C {iopin.sym} -200 120 0 0 {name=p4 lab=IB3}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VBE1}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VC1}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VC2}
C {iopin.sym} -200 280 0 0 {name=p8 lab=PH1}
C {iopin.sym} -200 320 0 0 {name=p9 lab=PH1B}
C {iopin.sym} -200 360 0 0 {name=p10 lab=PH2}
C {iopin.sym} -200 400 0 0 {name=p11 lab=PH2B}
C {iopin.sym} -200 440 0 0 {name=p12 lab=RST1}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 -30 0 0 {name=l_XQ1_C sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 180 0 0 1 {name=l_XQ1_B sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 220 30 0 0 {name=l_XQ1_E sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 0 0 0 {name=l_XQ1_S sig_type=std_logic lab=VSSA}
T {Q1, one emitter, IB1 flows in at VBE1} 260 -20 0 0 0.22 0.22 {}
T {Self-heating is off on Q1 and Q2 (selft=0): at 60 nW Q1 warms by under 1 mK,
and its thermal node stopped whole-front-end transients at comparator edges} 260 60 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 620 0 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 -30 0 0 {name=l_XQ2a_C sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 600 0 0 1 {name=l_XQ2a_B sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 640 30 0 0 {name=l_XQ2a_E sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 640 0 0 0 {name=l_XQ2a_S sig_type=std_logic lab=VSSA}
T {Q2 emitter a, eight separate for the 1:8 ratio} 680 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1060 -30 0 0 {name=l_XQ2b_C sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1020 0 0 1 {name=l_XQ2b_B sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1060 30 0 0 {name=l_XQ2b_E sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 0 0 0 {name=l_XQ2b_S sig_type=std_logic lab=VSSA}
T {Q2 emitter b, eight separate for the 1:8 ratio} 1100 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 1460 0 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1480 -30 0 0 {name=l_XQ2c_C sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1440 0 0 1 {name=l_XQ2c_B sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1480 30 0 0 {name=l_XQ2c_E sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1480 0 0 0 {name=l_XQ2c_S sig_type=std_logic lab=VSSA}
T {Q2 emitter c, eight separate for the 1:8 ratio} 1520 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 200 260 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 230 0 0 {name=l_XQ2d_C sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 180 260 0 1 {name=l_XQ2d_B sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 220 290 0 0 {name=l_XQ2d_E sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 260 0 0 {name=l_XQ2d_S sig_type=std_logic lab=VSSA}
T {Q2 emitter d, eight separate for the 1:8 ratio} 260 240 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 620 260 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 230 0 0 {name=l_XQ2e_C sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 600 260 0 1 {name=l_XQ2e_B sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 640 290 0 0 {name=l_XQ2e_E sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 640 260 0 0 {name=l_XQ2e_S sig_type=std_logic lab=VSSA}
T {Q2 emitter e, eight separate for the 1:8 ratio} 680 240 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 1040 260 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1060 230 0 0 {name=l_XQ2f_C sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1020 260 0 1 {name=l_XQ2f_B sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1060 290 0 0 {name=l_XQ2f_E sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 260 0 0 {name=l_XQ2f_S sig_type=std_logic lab=VSSA}
T {Q2 emitter f, eight separate for the 1:8 ratio} 1100 240 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 1460 260 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1480 230 0 0 {name=l_XQ2g_C sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1440 260 0 1 {name=l_XQ2g_B sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1480 290 0 0 {name=l_XQ2g_E sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1480 260 0 0 {name=l_XQ2g_S sig_type=std_logic lab=VSSA}
T {Q2 emitter g, eight separate for the 1:8 ratio} 1520 240 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 200 520 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 490 0 0 {name=l_XQ2h_C sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 180 520 0 1 {name=l_XQ2h_B sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 220 550 0 0 {name=l_XQ2h_E sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 520 0 0 {name=l_XQ2h_S sig_type=std_logic lab=VSSA}
T {Q2 emitter h, eight separate for the 1:8 ratio} 260 500 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 620 520 0 0 {name=CD1 model=cap_cmim spiceprefix=X w=63.2u l=63.2u m=1}
C {lab_pin.sym} 620 490 0 0 {name=l_XCD1_c0 sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 620 550 0 0 {name=l_XCD1_c1 sig_type=std_logic lab=VSSA}
T {6 pF decoupling, equal to Q2's so mirror noise cancels} 680 500 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=CD2 model=cap_cmim spiceprefix=X w=63.2u l=63.2u m=1}
C {lab_pin.sym} 1040 490 0 0 {name=l_XCD2_c0 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1040 550 0 0 {name=l_XCD2_c1 sig_type=std_logic lab=VSSA}
T {6 pF decoupling of Q2's node} 1100 500 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1460 520 0 0 {name=C1 model=cap_cmim spiceprefix=X w=44.7u l=44.7u m=1}
C {lab_pin.sym} 1460 490 0 0 {name=l_XC1_c0 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1460 550 0 0 {name=l_XC1_c1 sig_type=std_logic lab=VSSA}
T {C1, one 3 pF unit} 1520 500 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=C2a model=cap_cmim spiceprefix=X w=44.7u l=44.7u m=1}
C {lab_pin.sym} 200 750 0 0 {name=l_XC2a_c0 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 200 810 0 0 {name=l_XC2a_c1 sig_type=std_logic lab=VQ2}
T {C2 unit a, eight and a half units: the smallest two-point residual at tt on the extracted core} 260 760 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 620 780 0 0 {name=C2b model=cap_cmim spiceprefix=X w=44.7u l=44.7u m=1}
C {lab_pin.sym} 620 750 0 0 {name=l_XC2b_c0 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 620 810 0 0 {name=l_XC2b_c1 sig_type=std_logic lab=VQ2}
T {C2 unit b, eight and a half units: the smallest two-point residual at tt on the extracted core} 680 760 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1040 780 0 0 {name=C2c model=cap_cmim spiceprefix=X w=44.7u l=44.7u m=1}
C {lab_pin.sym} 1040 750 0 0 {name=l_XC2c_c0 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1040 810 0 0 {name=l_XC2c_c1 sig_type=std_logic lab=VQ2}
T {C2 unit c, eight and a half units: the smallest two-point residual at tt on the extracted core} 1100 760 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1460 780 0 0 {name=C2d model=cap_cmim spiceprefix=X w=44.7u l=44.7u m=1}
C {lab_pin.sym} 1460 750 0 0 {name=l_XC2d_c0 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1460 810 0 0 {name=l_XC2d_c1 sig_type=std_logic lab=VQ2}
T {C2 unit d, eight and a half units: the smallest two-point residual at tt on the extracted core} 1520 760 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 1040 0 0 {name=C2e model=cap_cmim spiceprefix=X w=44.7u l=44.7u m=1}
C {lab_pin.sym} 200 1010 0 0 {name=l_XC2e_c0 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 200 1070 0 0 {name=l_XC2e_c1 sig_type=std_logic lab=VQ2}
T {C2 unit e, eight and a half units: the smallest two-point residual at tt on the extracted core} 260 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 620 1040 0 0 {name=C2f model=cap_cmim spiceprefix=X w=44.7u l=44.7u m=1}
C {lab_pin.sym} 620 1010 0 0 {name=l_XC2f_c0 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 620 1070 0 0 {name=l_XC2f_c1 sig_type=std_logic lab=VQ2}
T {C2 unit f, eight and a half units: the smallest two-point residual at tt on the extracted core} 680 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1040 0 0 {name=C2g model=cap_cmim spiceprefix=X w=44.7u l=44.7u m=1}
C {lab_pin.sym} 1040 1010 0 0 {name=l_XC2g_c0 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1040 1070 0 0 {name=l_XC2g_c1 sig_type=std_logic lab=VQ2}
T {C2 unit g, eight and a half units: the smallest two-point residual at tt on the extracted core} 1100 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1040 0 0 {name=C2h model=cap_cmim spiceprefix=X w=44.7u l=44.7u m=1}
C {lab_pin.sym} 1460 1010 0 0 {name=l_XC2h_c0 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1460 1070 0 0 {name=l_XC2h_c1 sig_type=std_logic lab=VQ2}
T {C2 unit h, eight and a half units: the smallest two-point residual at tt on the extracted core} 1520 1020 0 0 0.22 0.22 {}
C {lab_pin.sym} 620 1270 0 0 {name=l_XC2j_c0 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 620 1330 0 0 {name=l_XC2j_c1 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1040 1270 0 0 {name=l_XC2k_c0 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1040 1330 0 0 {name=l_XC2k_c1 sig_type=std_logic lab=VQ2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1300 0 0 {name=S1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 0 {name=l_XS1_D sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1440 1300 0 1 {name=l_XS1_G sig_type=std_logic lab=RST1}
C {lab_pin.sym} 1480 1330 0 0 {name=l_XS1_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1480 1300 0 0 {name=l_XS1_B sig_type=std_logic lab=VSSA}
T {S1, thick oxide for low leakage at 125 C} 1520 1280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1560 0 0 {name=S1D w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l_XS1D_D sig_type=std_logic lab=VC2}
C {lab_pin.sym} 180 1560 0 1 {name=l_XS1D_G sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 1590 0 0 {name=l_XS1D_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 1560 0 0 {name=l_XS1D_B sig_type=std_logic lab=VSSA}
T {always-off copy of S1, so both ramps lose the same} 260 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1560 0 0 {name=S2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1530 0 0 {name=l_XS2N_D sig_type=std_logic lab=VC2}
C {lab_pin.sym} 600 1560 0 1 {name=l_XS2N_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 640 1590 0 0 {name=l_XS2N_S sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 640 1560 0 0 {name=l_XS2N_B sig_type=std_logic lab=VSSA}
T {S2 NMOS half, both plates stay above 0.3 V} 680 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1560 0 0 {name=S2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 0 {name=l_XS2P_D sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1020 1560 0 1 {name=l_XS2P_G sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1060 1530 0 0 {name=l_XS2P_S sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1060 1560 0 0 {name=l_XS2P_B sig_type=std_logic lab=VDDA}
T {S2 PMOS half, empties C2 well within t1} 1100 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1560 0 0 {name=S3A w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1590 0 0 {name=l_XS3A_D sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1440 1560 0 1 {name=l_XS3A_G sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1480 1530 0 0 {name=l_XS3A_S sig_type=std_logic lab=IB3}
C {lab_pin.sym} 1480 1560 0 0 {name=l_XS3A_B sig_type=std_logic lab=VDDA}
T {IB3 into C1 in t1, gate to VDDA when open} 1520 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1820 0 0 {name=S3B w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1850 0 0 {name=l_XS3B_D sig_type=std_logic lab=VC2}
C {lab_pin.sym} 180 1820 0 1 {name=l_XS3B_G sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 220 1790 0 0 {name=l_XS3B_S sig_type=std_logic lab=IB3}
C {lab_pin.sym} 220 1820 0 0 {name=l_XS3B_B sig_type=std_logic lab=VDDA}
T {IB3 into C2 in t2} 260 1800 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1820 0 0 {name=S4A w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1850 0 0 {name=l_XS4A_D sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 600 1820 0 1 {name=l_XS4A_G sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 640 1790 0 0 {name=l_XS4A_S sig_type=std_logic lab=IB2}
C {lab_pin.sym} 640 1820 0 0 {name=l_XS4A_B sig_type=std_logic lab=VDDA}
T {IB2 into Q2 in t1} 680 1800 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1820 0 0 {name=S4B w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1850 0 0 {name=l_XS4B_D sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 1820 0 1 {name=l_XS4B_G sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1060 1790 0 0 {name=l_XS4B_S sig_type=std_logic lab=IB2}
C {lab_pin.sym} 1060 1820 0 0 {name=l_XS4B_B sig_type=std_logic lab=VDDA}
T {IB2 dumped in t2, Q2 then carries IB3} 1100 1800 0 0 0.22 0.22 {}
C {capa.sym} 1460 1820 0 0 {name=CW1 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 1790 0 0 {name=l_CW1_p sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1460 1850 0 0 {name=l_CW1_m sig_type=std_logic lab=VSSA}
T {estimated wire load, sense to mux} 1520 1800 0 0 0.22 0.22 {}
C {capa.sym} 200 2080 0 0 {name=CW2 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2050 0 0 {name=l_CW2_p sig_type=std_logic lab=VC2}
C {lab_pin.sym} 200 2110 0 0 {name=l_CW2_m sig_type=std_logic lab=VSSA}
T {estimated wire load, sense to mux} 260 2060 0 0 0.22 0.22 {}
C {capa.sym} 620 2080 0 0 {name=CW3 m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 2050 0 0 {name=l_CW3_p sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 620 2110 0 0 {name=l_CW3_m sig_type=std_logic lab=VSSA}
T {estimated wire load, to mux and bias} 680 2060 0 0 0.22 0.22 {}
C {capa.sym} 1040 2080 0 0 {name=CW4 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 2050 0 0 {name=l_CW4_p sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1040 2110 0 0 {name=l_CW4_m sig_type=std_logic lab=VSSA}
T {estimated wire load inside sense} 1100 2060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2080 0 0 {name=SD1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2110 0 0 {name=l_XSD1_D sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1440 2080 0 1 {name=l_XSD1_G sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 2050 0 0 {name=l_XSD1_S sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1480 2080 0 0 {name=l_XSD1_B sig_type=std_logic lab=VDDA}
T {dummy of S2P's drain junction on VC2: two 0.5 um halves, both on VC1, so no channel current flows} 1520 2060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2340 0 0 {name=SD2 w=0.75u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l_XSD2_D sig_type=std_logic lab=VC1}
C {lab_pin.sym} 180 2340 0 1 {name=l_XSD2_G sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 2370 0 0 {name=l_XSD2_S sig_type=std_logic lab=VC1}
C {lab_pin.sym} 220 2340 0 0 {name=l_XSD2_B sig_type=std_logic lab=VSSA}
T {dummy of the NMOS junctions on VC2 (S2N's drain, 1 um, and the mux's VC2 NMOS, 0.5 um): two 0.75 um halves on VC1 match both in area and perimeter} 260 2320 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 620 2340 0 0 {name=C2half model=cap_cmim spiceprefix=X w=31.6u l=31.6u m=1}
C {lab_pin.sym} 620 2310 0 0 {name=l_XC2half_c0 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 620 2370 0 0 {name=l_XC2half_c1 sig_type=std_logic lab=VQ2}
T {C2 half unit, 31.6 um square, for m = 8.5} 680 2320 0 0 0.22 0.22 {}
