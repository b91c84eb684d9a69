v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -202 0 0 0.2 0.2 {}
P 4 5 130 -190 -130 -190 -130 190 130 190 130 -190 {}
B 5 147.5 -182.5 152.5 -177.5 {name=VDDA dir=inout}
L 7 130 -180 150 -180 {}
T {VDDA} 125 -184 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=VSSA dir=inout}
L 7 130 -160 150 -160 {}
T {VSSA} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=T0 dir=inout}
L 7 130 -140 150 -140 {}
T {T0} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=T1 dir=inout}
L 7 130 -120 150 -120 {}
T {T1} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=T2 dir=inout}
L 7 130 -100 150 -100 {}
T {T2} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=T3 dir=inout}
L 7 130 -80 150 -80 {}
T {T3} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=T4 dir=inout}
L 7 130 -60 150 -60 {}
T {T4} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=T5 dir=inout}
L 7 130 -40 150 -40 {}
T {T5} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=T0B dir=inout}
L 7 130 -20 150 -20 {}
T {T0B} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=T1B dir=inout}
L 7 130 0 150 0 {}
T {T1B} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=T2B dir=inout}
L 7 130 20 150 20 {}
T {T2B} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=T3B dir=inout}
L 7 130 40 150 40 {}
T {T3B} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=T4B dir=inout}
L 7 130 60 150 60 {}
T {T4B} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=T5B dir=inout}
L 7 130 80 150 80 {}
T {T5B} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=HALF dir=inout}
L 7 130 100 150 100 {}
T {HALF} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=HALFB dir=inout}
L 7 130 120 150 120 {}
T {HALFB} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=FA dir=inout}
L 7 130 140 150 140 {}
T {FA} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=FB dir=inout}
L 7 130 160 150 160 {}
T {FB} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=VBD dir=inout}
L 7 130 180 150 180 {}
T {VBD} 125 176 0 1 0.2 0.2 {}
