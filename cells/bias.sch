v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 80 0 0 {name=p3 lab=IREF}
C {iopin.sym} -200 120 0 0 {name=p4 lab=IB1}
C {iopin.sym} -200 160 0 0 {name=p5 lab=IB2}
C {iopin.sym} -200 200 0 0 {name=p6 lab=IB3}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VBP}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VBPC}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VBN}
C {iopin.sym} -200 360 0 0 {name=p10 lab=VBD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MR w=1u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l_XMR_D sig_type=std_logic lab=NR}
C {lab_pin.sym} 180 0 0 1 {name=l_XMR_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -30 0 0 {name=l_XMR_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 0 0 0 {name=l_XMR_B sig_type=std_logic lab=VDDA}
T {mirror unit, long for matching and low flicker noise} 260 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MRC w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l_XMRC_D sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 0 0 1 {name=l_XMRC_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 640 -30 0 0 {name=l_XMRC_S sig_type=std_logic lab=NR}
C {lab_pin.sym} 640 0 0 0 {name=l_XMRC_B sig_type=std_logic lab=VDDA}
T {cascode, wide so that it needs little headroom} 680 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MRX w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l_XMRX_D sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1860 0 0 1 {name=l_XMRX_G sig_type=std_logic lab=IB1}
C {lab_pin.sym} 1900 30 0 0 {name=l_XMRX_S sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1900 0 0 0 {name=l_XMRX_B sig_type=std_logic lab=VSSA}
T {common gate between the IREF pin and the mirror's gate line VBP, its gate on VBE1, which Q1 and 6 pF hold still: the pin then sits still while VBP follows VDDA, so a capacitance on the pin carries no ripple current into the reference} 1940 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M1 w=1u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l_XM1_D sig_type=std_logic lab=N1}
C {lab_pin.sym} 1020 0 0 1 {name=l_XM1_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 -30 0 0 {name=l_XM1_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 0 0 0 {name=l_XM1_B sig_type=std_logic lab=VDDA}
T {IB1 unit, same as the reference} 1100 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MC1 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l_XMC1_D sig_type=std_logic lab=IB1}
C {lab_pin.sym} 1440 0 0 1 {name=l_XMC1_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1480 -30 0 0 {name=l_XMC1_S sig_type=std_logic lab=N1}
C {lab_pin.sym} 1480 0 0 0 {name=l_XMC1_B sig_type=std_logic lab=VDDA}
T {cascode, keeps IB1 against VBE1 swing} 1520 -20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M2 w=1u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l_XM2_D sig_type=std_logic lab=N2}
C {lab_pin.sym} 180 260 0 1 {name=l_XM2_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 230 0 0 {name=l_XM2_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 260 0 0 {name=l_XM2_B sig_type=std_logic lab=VDDA}
T {IB2 unit} 260 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MC2 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l_XMC2_D sig_type=std_logic lab=IB2}
C {lab_pin.sym} 600 260 0 1 {name=l_XMC2_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 640 230 0 0 {name=l_XMC2_S sig_type=std_logic lab=N2}
C {lab_pin.sym} 640 260 0 0 {name=l_XMC2_B sig_type=std_logic lab=VDDA}
T {cascode} 680 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=M3 w=1u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l_XM3_D sig_type=std_logic lab=N3}
C {lab_pin.sym} 1020 260 0 1 {name=l_XM3_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 230 0 0 {name=l_XM3_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 260 0 0 {name=l_XM3_B sig_type=std_logic lab=VDDA}
T {IB3 unit, sets both ramp slopes} 1100 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=MC3 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 290 0 0 {name=l_XMC3_D sig_type=std_logic lab=IB3}
C {lab_pin.sym} 1440 260 0 1 {name=l_XMC3_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1480 230 0 0 {name=l_XMC3_S sig_type=std_logic lab=N3}
C {lab_pin.sym} 1480 260 0 0 {name=l_XMC3_B sig_type=std_logic lab=VDDA}
T {cascode, output resistance for the ramps} 1520 240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M4 w=1u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l_XM4_D sig_type=std_logic lab=N4}
C {lab_pin.sym} 180 520 0 1 {name=l_XM4_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 490 0 0 {name=l_XM4_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 520 0 0 {name=l_XM4_B sig_type=std_logic lab=VDDA}
T {half unit, 50 nA for VBN} 260 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=MC4 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 550 0 0 {name=l_XMC4_D sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 520 0 1 {name=l_XMC4_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 640 490 0 0 {name=l_XMC4_S sig_type=std_logic lab=N4}
C {lab_pin.sym} 640 520 0 0 {name=l_XMC4_B sig_type=std_logic lab=VDDA}
T {cascode} 680 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MNB w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l_XMNB_D sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 520 0 1 {name=l_XMNB_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 550 0 0 {name=l_XMNB_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 520 0 0 {name=l_XMNB_B sig_type=std_logic lab=VSSA}
T {NMOS reference, 100 nA per um at l=10u} 1100 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MPB w=0.5u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 0 {name=l_XMPB_D sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1020 780 0 1 {name=l_XMPB_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1060 750 0 0 {name=l_XMPB_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 780 0 0 {name=l_XMPB_B sig_type=std_logic lab=VDDA}
T {weak diode, sets 0.2 V across the mirror units} 1100 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=MNS w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l_XMNS_D sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1440 780 0 1 {name=l_XMNS_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 810 0 0 {name=l_XMNS_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1480 780 0 0 {name=l_XMNS_B sig_type=std_logic lab=VSSA}
T {50 nA sink for the VBPC diode} 1520 760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=M6 w=1u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l_XM6_D sig_type=std_logic lab=N6}
C {lab_pin.sym} 180 1040 0 1 {name=l_XM6_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 1010 0 0 {name=l_XM6_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1040 0 0 {name=l_XM6_B sig_type=std_logic lab=VDDA}
T {100 nA for the trim reference} 260 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1040 0 0 {name=MC6 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l_XMC6_D sig_type=std_logic lab=GA}
C {lab_pin.sym} 600 1040 0 1 {name=l_XMC6_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 640 1010 0 0 {name=l_XMC6_S sig_type=std_logic lab=N6}
C {lab_pin.sym} 640 1040 0 0 {name=l_XMC6_B sig_type=std_logic lab=VDDA}
T {cascode} 680 1020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1560 0 0 {name=MS1 w=0.3u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1590 0 0 {name=l_XMS1_D sig_type=std_logic lab=SX}
C {lab_pin.sym} 180 1560 0 1 {name=l_XMS1_G sig_type=std_logic lab=IB1}
C {lab_pin.sym} 220 1530 0 0 {name=l_XMS1_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1560 0 0 {name=l_XMS1_B sig_type=std_logic lab=VDDA}
T {start-up sense, long and narrow: on while VBE1, which only the running mirror lifts and which MRX needs, sits low; once up it passes 0.2 to 11 nA into MS2. Thick oxide, since a thin 0.15/120 um one leaked about 0.4 nA from its gate into VBE1 at fast and 125 C} 260 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1560 0 0 {name=MS2 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1530 0 0 {name=l_XMS2_D sig_type=std_logic lab=SX}
C {lab_pin.sym} 600 1560 0 1 {name=l_XMS2_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 1590 0 0 {name=l_XMS2_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 640 1560 0 0 {name=l_XMS2_B sig_type=std_logic lab=VSSA}
T {two MNB units, sinks up to 100 nA once VBN is up, about nine times what MS1 gives at ff and 125 C, so SX sits near ground} 680 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1560 0 0 {name=MS3 w=0.5u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l_XMS3_D sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1020 1560 0 1 {name=l_XMS3_G sig_type=std_logic lab=SX}
C {lab_pin.sym} 1060 1590 0 0 {name=l_XMS3_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 1560 0 0 {name=l_XMS3_B sig_type=std_logic lab=VSSA}
T {start-up pull-down of VBPC while VBN is low; thick oxide, since a thin 0.5/10 um one leaked 5 nA out of VBPC at fast and 125 C with SX near ground} 1100 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1560 0 0 {name=MS4 w=0.5u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1530 0 0 {name=l_XMS4_D sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1440 1560 0 1 {name=l_XMS4_G sig_type=std_logic lab=SX}
C {lab_pin.sym} 1480 1590 0 0 {name=l_XMS4_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1480 1560 0 0 {name=l_XMS4_B sig_type=std_logic lab=VSSA}
T {start-up pull-down of VBP, as MS3 on VBPC: until the mirror has charged VBE1, MRX is off and a reference that stops at VSSA cannot pull VBP down through it} 1520 1540 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 3120 0 0 {name=CDP model=cap_cmim spiceprefix=X w=52u l=52u m=1}
C {lab_pin.sym} 200 3090 0 0 {name=l_XCDP_c0 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 3150 0 0 {name=l_XCDP_c1 sig_type=std_logic lab=VBP}
T {4 pF from VBP to VDDA, a hundred times its wiring and junctions to ground, so the gate line follows VDDA's ripple} 260 3100 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 620 3120 0 0 {name=CDC model=cap_cmim spiceprefix=X w=26u l=26u m=1}
C {lab_pin.sym} 620 3090 0 0 {name=l_XCDC_c0 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 3150 0 0 {name=l_XCDC_c1 sig_type=std_logic lab=VBPC}
T {the same for the cascode gate line} 680 3100 0 0 0.22 0.22 {}
C {capa.sym} 200 1820 0 0 {name=CW1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1790 0 0 {name=l_CW1_p sig_type=std_logic lab=VBP}
C {lab_pin.sym} 200 1850 0 0 {name=l_CW1_m sig_type=std_logic lab=VSSA}
T {estimated wire load, bias to core} 260 1800 0 0 0.22 0.22 {}
C {capa.sym} 620 1820 0 0 {name=CW2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 1790 0 0 {name=l_CW2_p sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 1850 0 0 {name=l_CW2_m sig_type=std_logic lab=VSSA}
T {estimated wire load, bias to core} 680 1800 0 0 0.22 0.22 {}
C {capa.sym} 1040 1820 0 0 {name=CW3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1790 0 0 {name=l_CW3_p sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1040 1850 0 0 {name=l_CW3_m sig_type=std_logic lab=VSSA}
T {estimated wire load, bias to core} 1100 1800 0 0 0.22 0.22 {}
C {capa.sym} 1460 1820 0 0 {name=CW4 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 1790 0 0 {name=l_CW4_p sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1460 1850 0 0 {name=l_CW4_m sig_type=std_logic lab=VSSA}
T {estimated wire load, bias to core} 1520 1800 0 0 0.22 0.22 {}
C {capa.sym} 1880 1820 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1880 1790 0 0 {name=l_CW7_p sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1880 1850 0 0 {name=l_CW7_m sig_type=std_logic lab=VSSA}
T {estimated wire load, bias to the IREF pin} 1940 1800 0 0 0.22 0.22 {}
C {capa.sym} 200 2080 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2050 0 0 {name=l_CW5_p sig_type=std_logic lab=IB2}
C {lab_pin.sym} 200 2110 0 0 {name=l_CW5_m sig_type=std_logic lab=VSSA}
T {estimated wire load, bias to sense, which abuts it} 260 2060 0 0 0.22 0.22 {}
C {capa.sym} 620 2080 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 2050 0 0 {name=l_CW6_p sig_type=std_logic lab=IB3}
C {lab_pin.sym} 620 2110 0 0 {name=l_CW6_m sig_type=std_logic lab=VSSA}
T {estimated wire load, bias to sense; it rides on the ramp in t1 and adds to C1} 680 2060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2340 0 0 {name=MRT w=5.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2310 0 0 {name=l_XMRT_D sig_type=std_logic lab=TR}
C {lab_pin.sym} 1020 2340 0 1 {name=l_XMRT_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 2370 0 0 {name=l_XMRT_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 2340 0 0 {name=l_XMRT_B sig_type=std_logic lab=VSSA}
T {replica tail, a copy of the amplifier's tail device, so their ratio holds over temperature (a 2.75 um one carried 0.38 to 0.44 of it from 0 to 125 C)} 1100 2320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2340 0 0 {name=MRA w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2310 0 0 {name=l_XMRA_D sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1440 2340 0 1 {name=l_XMRA_G sig_type=std_logic lab=GA}
C {lab_pin.sym} 1480 2370 0 0 {name=l_XMRA_S sig_type=std_logic lab=TR}
C {lab_pin.sym} 1480 2340 0 0 {name=l_XMRA_B sig_type=std_logic lab=VSSA}
T {replica of one side of the input pair, four 5 um fingers like the drawn pair, at the pair's current density, so its gm tracks the pair's over process and temperature} 1520 2320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=MRB w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l_XMRB_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 2600 0 1 {name=l_XMRB_G sig_type=std_logic lab=GB}
C {lab_pin.sym} 220 2630 0 0 {name=l_XMRB_S sig_type=std_logic lab=TR}
C {lab_pin.sym} 220 2600 0 0 {name=l_XMRB_B sig_type=std_logic lab=VSSA}
T {replica, other side} 260 2580 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2600 0 0 {name=MLB w=20u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2630 0 0 {name=l_XMLB_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 600 2600 0 1 {name=l_XMLB_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 640 2570 0 0 {name=l_XMLB_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 2600 0 0 {name=l_XMLB_B sig_type=std_logic lab=VDDA}
T {mirror diode, wide so that NB sits within about 40 mV of VBD: the replica's drains then see nearly the same voltage, and their channel-length modulation adds no offset that grows with temperature} 680 2580 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=MLA w=20u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2630 0 0 {name=l_XMLA_D sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1020 2600 0 1 {name=l_XMLA_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 2570 0 0 {name=l_XMLA_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 2600 0 0 {name=l_XMLA_B sig_type=std_logic lab=VDDA}
T {returns the side-B current, so XMPD carries the difference, gm times the drop on XRV} 1100 2580 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2600 0 0 {name=MPD w=81.6u l=80u ng=272 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2630 0 0 {name=l_XMPD_D sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1440 2600 0 1 {name=l_XMPD_G sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1480 2570 0 0 {name=l_XMPD_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 2600 0 0 {name=l_XMPD_B sig_type=std_logic lab=VDDA}
T {272 trim units in one, four times the DAC's 68, at their own current density: the more of VBD's gate area the diode carries, the faster VBD settles} 1520 2580 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 200 2860 0 0 {name=RV1 w=0.5u l=105u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2830 0 0 {name=l_XRV1_P sig_type=std_logic lab=GA}
C {lab_pin.sym} 200 2890 0 0 {name=l_XRV1_M sig_type=std_logic lab=GR1}
T {sets the trim step: 100 nA across the four pieces (219 kohm) is the replica pair's 21 mV input} 260 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 620 2860 0 0 {name=RV2 w=0.5u l=105u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2830 0 0 {name=l_XRV2_P sig_type=std_logic lab=GR1}
C {lab_pin.sym} 620 2890 0 0 {name=l_XRV2_M sig_type=std_logic lab=GR2}
T {second piece. One 396 um piece stalled .dc operating points at slow with mismatch} 680 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1040 2860 0 0 {name=RV3 w=0.5u l=105u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2830 0 0 {name=l_XRV3_P sig_type=std_logic lab=GR2}
C {lab_pin.sym} 1040 2890 0 0 {name=l_XRV3_M sig_type=std_logic lab=GR3}
T {third piece} 1100 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1460 2860 0 0 {name=RV4 w=0.5u l=105u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 2830 0 0 {name=l_XRV4_P sig_type=std_logic lab=GR3}
C {lab_pin.sym} 1460 2890 0 0 {name=l_XRV4_M sig_type=std_logic lab=GB}
T {fourth piece} 1520 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1880 2860 0 0 {name=CQ model=cap_cmim spiceprefix=X w=18u l=18u m=1}
C {lab_pin.sym} 1880 2830 0 0 {name=l_XCQ_c0 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1880 2890 0 0 {name=l_XCQ_c1 sig_type=std_logic lab=VSSA}
T {0.5 pF on the replica's input, against edges coupled through the pair} 1940 2840 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2340 0 0 {name=MGB w=2u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2310 0 0 {name=l_XMGB_D sig_type=std_logic lab=GB}
C {lab_pin.sym} 600 2340 0 1 {name=l_XMGB_G sig_type=std_logic lab=GB}
C {lab_pin.sym} 640 2370 0 0 {name=l_XMGB_S sig_type=std_logic lab=GM}
C {lab_pin.sym} 640 2340 0 0 {name=l_XMGB_B sig_type=std_logic lab=VSSA}
T {upper of two diodes at 100 nA in weak inversion: GB falls with temperature as VBE1 does, so the replica's tail drain follows the amplifier's (one long diode rose from 0.47 to 0.50 V). An npn13G2 diode here stopped transients with 'timestep too small' at slow} 680 2320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2340 0 0 {name=MGC w=2u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2310 0 0 {name=l_XMGC_D sig_type=std_logic lab=GM}
C {lab_pin.sym} 1860 2340 0 1 {name=l_XMGC_G sig_type=std_logic lab=GM}
C {lab_pin.sym} 1900 2370 0 0 {name=l_XMGC_S sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1900 2340 0 0 {name=l_XMGC_B sig_type=std_logic lab=VSSA}
T {lower diode} 1940 2320 0 0 0.22 0.22 {}
