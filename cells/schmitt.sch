v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {schmitt} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 80 0 0 {name=p3 lab=AOUT}
C {iopin.sym} -200 120 0 0 {name=p4 lab=CMP}
C {iopin.sym} -200 160 0 0 {name=p5 lab=PRE}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_XM1_D sig_type=std_logic lab=NX}
C {lab_pin.sym} 180 0 0 1 {name=l_XM1_G sig_type=std_logic lab=AOUT}
C {lab_pin.sym} 220 30 0 0 {name=l_XM1_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 0 0 0 {name=l_XM1_B sig_type=std_logic lab=VSSA}
T {long, limits crowbar current on slow edges} 260 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M2 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l_XM2_D sig_type=std_logic lab=CMP}
C {lab_pin.sym} 600 0 0 1 {name=l_XM2_G sig_type=std_logic lab=AOUT}
C {lab_pin.sym} 640 30 0 0 {name=l_XM2_S sig_type=std_logic lab=NX}
C {lab_pin.sym} 640 0 0 0 {name=l_XM2_B sig_type=std_logic lab=VSSA}
T {stack} 680 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l_XM3_D sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 0 0 1 {name=l_XM3_G sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1060 30 0 0 {name=l_XM3_S sig_type=std_logic lab=NX}
C {lab_pin.sym} 1060 0 0 0 {name=l_XM3_B sig_type=std_logic lab=VSSA}
T {feedback, sets the upper threshold} 1100 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=M4 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l_XM4_D sig_type=std_logic lab=PX}
C {lab_pin.sym} 1440 0 0 1 {name=l_XM4_G sig_type=std_logic lab=AOUT}
C {lab_pin.sym} 1480 -30 0 0 {name=l_XM4_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=l_XM4_B sig_type=std_logic lab=VDDA}
T {long, limits crowbar current} 1520 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M5 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l_XM5_D sig_type=std_logic lab=CMP}
C {lab_pin.sym} 180 260 0 1 {name=l_XM5_G sig_type=std_logic lab=AOUT}
C {lab_pin.sym} 220 230 0 0 {name=l_XM5_S sig_type=std_logic lab=PX}
C {lab_pin.sym} 220 260 0 0 {name=l_XM5_B sig_type=std_logic lab=VDDA}
T {stack} 260 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=M6 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l_XM6_D sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 600 260 0 1 {name=l_XM6_G sig_type=std_logic lab=CMP}
C {lab_pin.sym} 640 230 0 0 {name=l_XM6_S sig_type=std_logic lab=PX}
C {lab_pin.sym} 640 260 0 0 {name=l_XM6_B sig_type=std_logic lab=VDDA}
T {feedback, sets the lower threshold} 680 240 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1040 260 0 0 {name=CN model=cap_cmim spiceprefix=X w=4u l=4u m=1}
C {lab_pin.sym} 1040 230 0 0 {name=l_XCN_c0 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1040 290 0 0 {name=l_XCN_c1 sig_type=std_logic lab=VSSA}
T {24 fF slows the snap to about ten ns: the edge stays clean, and at 6 fF ngspice stopped with 'timestep too small' now and then in the snap} 1100 240 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1460 260 0 0 {name=CP model=cap_cmim spiceprefix=X w=4u l=4u m=1}
C {lab_pin.sym} 1460 230 0 0 {name=l_XCP_c0 sig_type=std_logic lab=PX}
C {lab_pin.sym} 1460 290 0 0 {name=l_XCP_c1 sig_type=std_logic lab=VSSA}
T {24 fF, as on NX} 1520 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MR w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_XMR_D sig_type=std_logic lab=CMP}
C {lab_pin.sym} 180 520 0 1 {name=l_XMR_G sig_type=std_logic lab=PRE}
C {lab_pin.sym} 220 550 0 0 {name=l_XMR_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 520 0 0 {name=l_XMR_B sig_type=std_logic lab=VSSA}
T {clears CMP during each pre-set, so every trial is decided by CMP rising, as t1 and t2 end; outdrives the 0.5/2 PMOS stack} 260 500 0 0 0.22 0.22 {}
C {capa.sym} 620 520 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 490 0 0 {name=l_CW1_p sig_type=std_logic lab=AOUT}
C {lab_pin.sym} 620 550 0 0 {name=l_CW1_m sig_type=std_logic lab=VSSA}
T {estimated wire load, core to Schmitt} 680 500 0 0 0.22 0.22 {}
