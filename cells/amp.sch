v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 80 0 0 {name=p3 lab=INP}
C {iopin.sym} -200 120 0 0 {name=p4 lab=INN}
C {iopin.sym} -200 160 0 0 {name=p5 lab=FA}
C {iopin.sym} -200 200 0 0 {name=p6 lab=FB}
C {iopin.sym} -200 240 0 0 {name=p7 lab=AOUT}
C {iopin.sym} -200 280 0 0 {name=p8 lab=PRE}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VBP}
C {iopin.sym} -200 360 0 0 {name=p10 lab=VBPC}
C {iopin.sym} -200 400 0 0 {name=p11 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MT w=5.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_XMT_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 0 0 1 {name=l_XMT_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 30 0 0 {name=l_XMT_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 0 0 0 {name=l_XMT_B sig_type=std_logic lab=VSSA}
T {tail, about 0.8 uA} 260 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M1 w=20u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l_XM1_D sig_type=std_logic lab=FA}
C {lab_pin.sym} 600 0 0 1 {name=l_XM1_G sig_type=std_logic lab=INP}
C {lab_pin.sym} 640 30 0 0 {name=l_XM1_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 640 0 0 0 {name=l_XM1_B sig_type=std_logic lab=VSSA}
T {input, weak inversion for gm, 40 um2 for matching} 680 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M2 w=20u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l_XM2_D sig_type=std_logic lab=FB}
C {lab_pin.sym} 1020 0 0 1 {name=l_XM2_G sig_type=std_logic lab=INN}
C {lab_pin.sym} 1060 30 0 0 {name=l_XM2_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 0 0 0 {name=l_XM2_B sig_type=std_logic lab=VSSA}
T {input, common-centroid with XM1 in layout} 1100 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MFA w=7u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l_XMFA_D sig_type=std_logic lab=FA}
C {lab_pin.sym} 1440 0 0 1 {name=l_XMFA_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1480 -30 0 0 {name=l_XMFA_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=l_XMFA_B sig_type=std_logic lab=VDDA}
T {folding source, 0.6 uA, long for low flicker noise} 1520 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MFB w=7u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l_XMFB_D sig_type=std_logic lab=FB}
C {lab_pin.sym} 180 260 0 1 {name=l_XMFB_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 230 0 0 {name=l_XMFB_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 260 0 0 {name=l_XMFB_B sig_type=std_logic lab=VDDA}
T {folding source} 260 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MCA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l_XMCA_D sig_type=std_logic lab=X1}
C {lab_pin.sym} 600 260 0 1 {name=l_XMCA_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 640 230 0 0 {name=l_XMCA_S sig_type=std_logic lab=FA}
C {lab_pin.sym} 640 260 0 0 {name=l_XMCA_B sig_type=std_logic lab=VDDA}
T {folding cascode, 2 um for gm ro of about 350 at 125 C} 680 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MCB w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l_XMCB_D sig_type=std_logic lab=X2}
C {lab_pin.sym} 1020 260 0 1 {name=l_XMCB_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1060 230 0 0 {name=l_XMCB_S sig_type=std_logic lab=FB}
C {lab_pin.sym} 1060 260 0 0 {name=l_XMCB_B sig_type=std_logic lab=VDDA}
T {folding cascode} 1100 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MNCA w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l_XMNCA_D sig_type=std_logic lab=X1}
C {lab_pin.sym} 1440 260 0 1 {name=l_XMNCA_G sig_type=std_logic lab=X1}
C {lab_pin.sym} 1480 290 0 0 {name=l_XMNCA_S sig_type=std_logic lab=NA}
C {lab_pin.sym} 1480 260 0 0 {name=l_XMNCA_B sig_type=std_logic lab=VSSA}
T {mirror cascode, diode on X1 so it holds NA = NB without a bias line} 1520 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MNCB w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_XMNCB_D sig_type=std_logic lab=X2}
C {lab_pin.sym} 180 520 0 1 {name=l_XMNCB_G sig_type=std_logic lab=X1}
C {lab_pin.sym} 220 550 0 0 {name=l_XMNCB_S sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 520 0 0 {name=l_XMNCB_B sig_type=std_logic lab=VSSA}
T {mirror cascode} 260 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=MNA w=2u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l_XMNA_D sig_type=std_logic lab=NA}
C {lab_pin.sym} 600 520 0 1 {name=l_XMNA_G sig_type=std_logic lab=NA}
C {lab_pin.sym} 640 550 0 0 {name=l_XMNA_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 640 520 0 0 {name=l_XMNA_B sig_type=std_logic lab=VSSA}
T {mirror, long for low flicker noise, near weak inversion} 680 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MNB w=2u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l_XMNB_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 1020 520 0 1 {name=l_XMNB_G sig_type=std_logic lab=NA}
C {lab_pin.sym} 1060 550 0 0 {name=l_XMNB_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 520 0 0 {name=l_XMNB_B sig_type=std_logic lab=VSSA}
T {mirror} 1100 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=M5 w=0.5u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 490 0 0 {name=l_XM5_D sig_type=std_logic lab=AOUT}
C {lab_pin.sym} 1440 520 0 1 {name=l_XM5_G sig_type=std_logic lab=X2}
C {lab_pin.sym} 1480 550 0 0 {name=l_XM5_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1480 520 0 0 {name=l_XM5_B sig_type=std_logic lab=VSSA}
T {second stage, weak so X2 trips at 0.46 V or more, where MNCB stays saturated} 1520 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=M6 w=1.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l_XM6_D sig_type=std_logic lab=AOUT}
C {lab_pin.sym} 180 780 0 1 {name=l_XM6_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 750 0 0 {name=l_XM6_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 780 0 0 {name=l_XM6_B sig_type=std_logic lab=VDDA}
T {second stage load, 0.15 uA: M5 then stays above its saturation voltage at the lower Schmitt threshold, so the gain there is two thirds of its peak at slow and 125 C; less current raises the gain at slow past 1e6, where .dc sweeps stop converging} 260 760 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 620 780 0 0 {name=CX model=cap_cmim spiceprefix=X w=9u l=9u m=1}
C {lab_pin.sym} 620 750 0 0 {name=l_XCX_c0 sig_type=std_logic lab=X2}
C {lab_pin.sym} 620 810 0 0 {name=l_XCX_c1 sig_type=std_logic lab=VSSA}
T {0.12 pF sets the crossing delay and the noise band} 680 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MPR w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l_XMPR_D sig_type=std_logic lab=X2}
C {lab_pin.sym} 1020 780 0 1 {name=l_XMPR_G sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1060 810 0 0 {name=l_XMPR_S sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1060 780 0 0 {name=l_XMPR_B sig_type=std_logic lab=VSSA}
T {pre-set of X2 to the replica's level. Thin oxide: a thick one, at 1.2 V on its gate, is barely on and left X2 0.4 V short in 4 us. X2 and VREF meet at the trip, so its off leakage is nil where it matters} 1100 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=M5R w=0.5u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l_XM5R_D sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1440 780 0 1 {name=l_XM5R_G sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1480 810 0 0 {name=l_XM5R_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1480 780 0 0 {name=l_XM5R_B sig_type=std_logic lab=VSSA}
T {replica of M5 as a diode: VREF is the X2 level where the second stage balances. A switch from X2 to AOUT would do the same, but its off state couples AOUT back into X2 and stalls Newton near the trip} 1520 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=M6R w=1.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l_XM6R_D sig_type=std_logic lab=VREF}
C {lab_pin.sym} 180 1040 0 1 {name=l_XM6R_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 1010 0 0 {name=l_XM6R_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1040 0 0 {name=l_XM6R_B sig_type=std_logic lab=VDDA}
T {replica of M6, 0.15 uA} 260 1020 0 0 0.22 0.22 {}
