v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VC1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VC2}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VBE1}
C {iopin.sym} -200 200 0 0 {name=p6 lab=SEL1B}
C {iopin.sym} -200 240 0 0 {name=p7 lab=SEL2B}
C {iopin.sym} -200 280 0 0 {name=p8 lab=SEL2}
C {iopin.sym} -200 320 0 0 {name=p9 lab=SELCB}
C {iopin.sym} -200 360 0 0 {name=p10 lab=SELC}
C {iopin.sym} -200 400 0 0 {name=p11 lab=INP}
C {iopin.sym} -200 440 0 0 {name=p12 lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=S1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l_XS1_D sig_type=std_logic lab=INP}
C {lab_pin.sym} 180 0 0 1 {name=l_XS1_G sig_type=std_logic lab=SEL1B}
C {lab_pin.sym} 220 -30 0 0 {name=l_XS1_S sig_type=std_logic lab=VC1}
C {lab_pin.sym} 220 0 0 0 {name=l_XS1_B sig_type=std_logic lab=VDDA}
T {VC1 path, PMOS alone since VC1 resets to 0 V} 260 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=S2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l_XS2_D sig_type=std_logic lab=INP}
C {lab_pin.sym} 600 0 0 1 {name=l_XS2_G sig_type=std_logic lab=SEL2B}
C {lab_pin.sym} 640 -30 0 0 {name=l_XS2_S sig_type=std_logic lab=VC2}
C {lab_pin.sym} 640 0 0 0 {name=l_XS2_B sig_type=std_logic lab=VDDA}
T {VC2 path, PMOS half} 680 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=S2N w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l_XS2N_D sig_type=std_logic lab=INP}
C {lab_pin.sym} 1020 0 0 1 {name=l_XS2N_G sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 1060 30 0 0 {name=l_XS2N_S sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1060 0 0 0 {name=l_XS2N_B sig_type=std_logic lab=VSSA}
T {VC2 path, NMOS half: the PMOS alone is megohms at 125 C and its noise dominates} 1100 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=SC w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l_XSC_D sig_type=std_logic lab=INP}
C {lab_pin.sym} 1440 0 0 1 {name=l_XSC_G sig_type=std_logic lab=SELCB}
C {lab_pin.sym} 1480 -30 0 0 {name=l_XSC_S sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 1480 0 0 0 {name=l_XSC_B sig_type=std_logic lab=VDDA}
T {calibration path, INP to VBE1} 1520 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=SCN w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l_XSCN_D sig_type=std_logic lab=INP}
C {lab_pin.sym} 180 260 0 1 {name=l_XSCN_G sig_type=std_logic lab=SELC}
C {lab_pin.sym} 220 290 0 0 {name=l_XSCN_S sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 220 260 0 0 {name=l_XSCN_B sig_type=std_logic lab=VSSA}
T {calibration path, NMOS half} 260 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=SN w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l_XSN_D sig_type=std_logic lab=INN}
C {lab_pin.sym} 600 260 0 1 {name=l_XSN_G sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 640 230 0 0 {name=l_XSN_S sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 640 260 0 0 {name=l_XSN_B sig_type=std_logic lab=VDDA}
T {always-on copy of the INP switch, PMOS half} 680 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=SNN w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l_XSNN_D sig_type=std_logic lab=INN}
C {lab_pin.sym} 1020 260 0 1 {name=l_XSNN_G sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 290 0 0 {name=l_XSNN_S sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 1060 260 0 0 {name=l_XSNN_B sig_type=std_logic lab=VSSA}
T {always-on copy, NMOS half} 1100 240 0 0 0.22 0.22 {}
