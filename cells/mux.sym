v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -31.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 120 130 120 130 -120 {}
B 5 147.5 -112.5 152.5 -107.5 {name=VDDA dir=inout}
L 7 130 -110 150 -110 {}
T {VDDA} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=VSSA dir=inout}
L 7 130 -90 150 -90 {}
T {VSSA} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=VC1 dir=inout}
L 7 130 -70 150 -70 {}
T {VC1} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VC2 dir=inout}
L 7 130 -50 150 -50 {}
T {VC2} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VBE1 dir=inout}
L 7 130 -30 150 -30 {}
T {VBE1} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=SEL1B dir=inout}
L 7 130 -10 150 -10 {}
T {SEL1B} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=SEL2B dir=inout}
L 7 130 10 150 10 {}
T {SEL2B} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=SEL2 dir=inout}
L 7 130 30 150 30 {}
T {SEL2} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=SELCB dir=inout}
L 7 130 50 150 50 {}
T {SELCB} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=SELC dir=inout}
L 7 130 70 150 70 {}
T {SELC} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=INP dir=inout}
L 7 130 90 150 90 {}
T {INP} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=INN dir=inout}
L 7 130 110 150 110 {}
T {INN} 125 106 0 1 0.2 0.2 {}
