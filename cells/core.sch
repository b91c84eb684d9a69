v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VC1}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VC2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VBE1}
C {iopin.sym} -400 200 0 0 {name=p6 lab=SEL1B}
C {iopin.sym} -400 240 0 0 {name=p7 lab=SEL2B}
C {iopin.sym} -400 280 0 0 {name=p8 lab=SEL2}
C {iopin.sym} -400 320 0 0 {name=p9 lab=SELCB}
C {iopin.sym} -400 360 0 0 {name=p10 lab=HALF}
C {iopin.sym} -400 400 0 0 {name=p11 lab=HALFB}
C {iopin.sym} -400 440 0 0 {name=p12 lab=T0}
C {iopin.sym} -400 480 0 0 {name=p13 lab=T1}
C {iopin.sym} -400 520 0 0 {name=p14 lab=T2}
C {iopin.sym} -400 560 0 0 {name=p15 lab=T3}
C {iopin.sym} -400 600 0 0 {name=p16 lab=T4}
C {iopin.sym} -400 640 0 0 {name=p17 lab=T5}
C {iopin.sym} -400 680 0 0 {name=p18 lab=T0B}
C {iopin.sym} -400 720 0 0 {name=p19 lab=T1B}
C {iopin.sym} -400 760 0 0 {name=p20 lab=T2B}
C {iopin.sym} -400 800 0 0 {name=p21 lab=T3B}
C {iopin.sym} -400 840 0 0 {name=p22 lab=T4B}
C {iopin.sym} -400 880 0 0 {name=p23 lab=T5B}
C {iopin.sym} -400 920 0 0 {name=p24 lab=PRE}
C {iopin.sym} -400 960 0 0 {name=p25 lab=VBP}
C {iopin.sym} -400 1000 0 0 {name=p26 lab=VBPC}
C {iopin.sym} -400 1040 0 0 {name=p27 lab=VBN}
C {iopin.sym} -400 1080 0 0 {name=p28 lab=VBD}
C {iopin.sym} -400 1120 0 0 {name=p29 lab=AOUT}
C {mux.sym} 0 0 0 0 {name=xmux}
C {lab_pin.sym} 150 -110 0 1 {name=l_xmux_VDDA sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 150 -90 0 1 {name=l_xmux_VSSA sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 150 -70 0 1 {name=l_xmux_VC1 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 150 -50 0 1 {name=l_xmux_VC2 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 150 -30 0 1 {name=l_xmux_VBE1 sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 150 -10 0 1 {name=l_xmux_SEL1B sig_type=std_logic lab=SEL1B}
C {lab_pin.sym} 150 10 0 1 {name=l_xmux_SEL2B sig_type=std_logic lab=SEL2B}
C {lab_pin.sym} 150 30 0 1 {name=l_xmux_SEL2 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 150 50 0 1 {name=l_xmux_SELCB sig_type=std_logic lab=SELCB}
C {lab_pin.sym} 150 70 0 1 {name=l_xmux_SELC sig_type=std_logic lab=HALF}
C {lab_pin.sym} 150 90 0 1 {name=l_xmux_INP sig_type=std_logic lab=INP}
C {lab_pin.sym} 150 110 0 1 {name=l_xmux_INN sig_type=std_logic lab=INN}
T {input switches, SELC driven by HALF as in the top level} 200 -150 0 0 0.22 0.22 {}
C {amp.sym} 0 500 0 0 {name=xamp}
C {lab_pin.sym} 150 400 0 1 {name=l_xamp_VDDA sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 150 420 0 1 {name=l_xamp_VSSA sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 150 440 0 1 {name=l_xamp_INP sig_type=std_logic lab=INP}
C {lab_pin.sym} 150 460 0 1 {name=l_xamp_INN sig_type=std_logic lab=INN}
C {lab_pin.sym} 150 480 0 1 {name=l_xamp_FA sig_type=std_logic lab=FA}
C {lab_pin.sym} 150 500 0 1 {name=l_xamp_FB sig_type=std_logic lab=FB}
C {lab_pin.sym} 150 520 0 1 {name=l_xamp_AOUT sig_type=std_logic lab=AOUT}
C {lab_pin.sym} 150 540 0 1 {name=l_xamp_PRE sig_type=std_logic lab=PRE}
C {lab_pin.sym} 150 560 0 1 {name=l_xamp_VBP sig_type=std_logic lab=VBP}
C {lab_pin.sym} 150 580 0 1 {name=l_xamp_VBPC sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 150 600 0 1 {name=l_xamp_VBN sig_type=std_logic lab=VBN}
T {comparator amplifier, INP INN FA FB are inner nets} 200 360 0 0 0.22 0.22 {}
C {trimdac.sym} 0 1100 0 0 {name=xtrimdac}
C {lab_pin.sym} 150 920 0 1 {name=l_xtrimdac_VDDA sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 150 940 0 1 {name=l_xtrimdac_VSSA sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 150 960 0 1 {name=l_xtrimdac_T0 sig_type=std_logic lab=T0}
C {lab_pin.sym} 150 980 0 1 {name=l_xtrimdac_T1 sig_type=std_logic lab=T1}
C {lab_pin.sym} 150 1000 0 1 {name=l_xtrimdac_T2 sig_type=std_logic lab=T2}
C {lab_pin.sym} 150 1020 0 1 {name=l_xtrimdac_T3 sig_type=std_logic lab=T3}
C {lab_pin.sym} 150 1040 0 1 {name=l_xtrimdac_T4 sig_type=std_logic lab=T4}
C {lab_pin.sym} 150 1060 0 1 {name=l_xtrimdac_T5 sig_type=std_logic lab=T5}
C {lab_pin.sym} 150 1080 0 1 {name=l_xtrimdac_T0B sig_type=std_logic lab=T0B}
C {lab_pin.sym} 150 1100 0 1 {name=l_xtrimdac_T1B sig_type=std_logic lab=T1B}
C {lab_pin.sym} 150 1120 0 1 {name=l_xtrimdac_T2B sig_type=std_logic lab=T2B}
C {lab_pin.sym} 150 1140 0 1 {name=l_xtrimdac_T3B sig_type=std_logic lab=T3B}
C {lab_pin.sym} 150 1160 0 1 {name=l_xtrimdac_T4B sig_type=std_logic lab=T4B}
C {lab_pin.sym} 150 1180 0 1 {name=l_xtrimdac_T5B sig_type=std_logic lab=T5B}
C {lab_pin.sym} 150 1200 0 1 {name=l_xtrimdac_HALF sig_type=std_logic lab=HALF}
C {lab_pin.sym} 150 1220 0 1 {name=l_xtrimdac_HALFB sig_type=std_logic lab=HALFB}
C {lab_pin.sym} 150 1240 0 1 {name=l_xtrimdac_FA sig_type=std_logic lab=FA}
C {lab_pin.sym} 150 1260 0 1 {name=l_xtrimdac_FB sig_type=std_logic lab=FB}
C {lab_pin.sym} 150 1280 0 1 {name=l_xtrimdac_VBD sig_type=std_logic lab=VBD}
T {trim DAC into the folding nodes} 200 880 0 0 0.22 0.22 {}
