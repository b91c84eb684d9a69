* model_sense: VBE1, dVBE and the current into each ramp at DC, each phase held by a probe
.param p0=0 rhold1=1e15 rhold2=1e15

* supply through its source resistance
vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10

* bench reference, 100 nA sunk from the mirror diode
iref iref 0 100n
cref iref 0 1p

* bias and sense, with the comparator's mux as the ramps' load
xbias vdda 0 iref vbe1 ib2 ib3 vbp vbpc vbn vbd bias
xsense vdda 0 ib2 ib3 vbe1 vc1 vc2 ph1 ph1b ph2 ph2b rst1 sense
xcomp vdda 0 vc1 vc2 vbe1 sel1b sel2b sel2 selcb half halfb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b
+ prea vbp vbpc vbn vbd aout core
xschmitt vdda 0 aout cmp prea schmitt
xdrivers vdda 0 p done pre trim0 trim1 trim2 trim3 trim4 trim5 ph1 ph1b ph2 ph2b rst1
+ sel1b sel2b sel2 selcb prea t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb drivers
ccmp cmp 0 10f

* logic outputs through 2 kohm: done high, P low in t1 and high in t2, code 32
vdone done_src 0 {vddd}
rdone done_src done 2k
vp p_src 0 {p0*vddd}
rp p_src p 2k
vpre pre_src 0 0
rpre pre_src pre 2k
vtrim5 trim5_src 0 {vddd}
rtrim5 trim5_src trim5 2k
rtrim0 trim0 0 2k
rtrim1 trim1 0 2k
rtrim2 trim2 0 2k
rtrim3 trim3 0 2k
rtrim4 trim4 0 2k

* Probes hold a ramp 5 mV below VBE1, where the comparator decides. The C2 probe returns
* its current to Q2's node, so Q2 carries IB3 as it does through C2 in t2.
ehold1 hold1_ref 0 vbe1 0 1
vhold1 hold1_ref hold1 5m
rhold1 hold1 vc1 {rhold1}
ehold2 hold2_ref xsense.vq2 vbe1 xsense.vq2 1
vhold2 hold2_ref hold2 5m
rhold2 hold2 vc2 {rhold2}

.control
* each op opens a new plot, so the figures are kept in one vector
let held = vector(4)

* t1: VBE1 and the current into C1
alterparam rhold1=1k
reset
op
let held[0] = v(vbe1)
let held[1] = -i(vhold1)

* t2: dVBE with IB3 through Q2, and the current into C2
alterparam rhold1=1e15
alterparam rhold2=1k
alterparam p0=1
reset
op
let held[2] = v(vbe1) - v(xsense.vq2)
let held[3] = -i(vhold2)

* capacitances
let vbe1_v = held[0]
let ic1 = held[1]
let dvbe_v = held[2]
let ic2 = held[3]
print vbe1_v dvbe_v ic1 ic2 c1_kit c2_kit
.endc
.end
