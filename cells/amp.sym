v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -31.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -122 0 0 0.2 0.2 {}
P 4 5 130 -110 -130 -110 -130 110 130 110 130 -110 {}
B 5 147.5 -102.5 152.5 -97.5 {name=VDDA dir=inout}
L 7 130 -100 150 -100 {}
T {VDDA} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=VSSA dir=inout}
L 7 130 -80 150 -80 {}
T {VSSA} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=INP dir=inout}
L 7 130 -60 150 -60 {}
T {INP} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=INN dir=inout}
L 7 130 -40 150 -40 {}
T {INN} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=FA dir=inout}
L 7 130 -20 150 -20 {}
T {FA} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=FB dir=inout}
L 7 130 0 150 0 {}
T {FB} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=AOUT dir=inout}
L 7 130 20 150 20 {}
T {AOUT} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=PRE dir=inout}
L 7 130 40 150 40 {}
T {PRE} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=VBP dir=inout}
L 7 130 60 150 60 {}
T {VBP} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=VBPC dir=inout}
L 7 130 80 150 80 {}
T {VBPC} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=VBN dir=inout}
L 7 130 100 150 100 {}
T {VBN} 125 96 0 1 0.2 0.2 {}
