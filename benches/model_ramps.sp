* model_ramps: the C1 and C2 ramps of the front end less its logic, phases set by the bench
.param t1w=20u t2w=20u code=32

* supply through its source resistance
vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10

* bench reference, 100 nA sunk from the mirror diode
iref iref 0 100n
rref iref 0 100meg
cref iref 0 1p

* the front end less its logic; the comparator loads the ramps
xbias vdda 0 iref vbe1 ib2 ib3 vbpc vbn vbd bias
xsense vdda 0 ib2 ib3 vbe1 vc1 vc2 ph1 ph1b ph2 ph2b rst1 sense
xcomp vdda 0 vc1 vc2 vbe1 sel1b sel2b sel2 selcb half halfb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b
+ prea iref vbpc vbn vbd aout core
xschmitt vdda 0 aout cmp prea schmitt
xdrivers vdda 0 p done pre trim0 trim1 trim2 trim3 trim4 trim5 ph1 ph1b ph2 ph2b rst1
+ sel1b sel2b sel2 selcb prea t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb drivers
ccmp cmp 0 10f

* Logic outputs through 2 kohm, as the logic drives them. Done rises at 5 us, then two
* periods with the phase lengths of the whole front end.
.param tp1={5u + t1w} tp2={5u + t1w + t2w} tp3={5u + 2*t1w + t2w} tp4={5u + 2*t1w + 2*t2w}
vdone done_src 0 pwl(0 0 5u 0 5.001u {vddd})
rdone done_src done 2k
vp p_src 0 pwl(0 0 {tp1} 0 {tp1 + 1n} {vddd} {tp2} {vddd} {tp2 + 1n} 0 {tp3} 0 {tp3 + 1n} {vddd})
rp p_src p 2k
vpre pre_src 0 0
rpre pre_src pre 2k
.param bit0='code - 2*floor(code/2)' bit1='floor(code/2) - 2*floor(code/4)' bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8) - 2*floor(code/16)' bit4='floor(code/16) - 2*floor(code/32)' bit5='floor(code/32)'
vtr0 tr0 0 {bit0*vddd}
rtr0 tr0 trim0 2k
vtr1 tr1 0 {bit1*vddd}
rtr1 tr1 trim1 2k
vtr2 tr2 0 {bit2*vddd}
rtr2 tr2 trim2 2k
vtr3 tr3 0 {bit3*vddd}
rtr3 tr3 trim3 2k
vtr4 tr4 0 {bit4*vddd}
rtr4 tr4 trim4 2k
vtr5 tr5 0 {bit5*vddd}
rtr5 tr5 trim5 2k

.nodeset v(cmp)=0 v(aout)={vdd}
.save v(vc1) v(vc2) v(vbe1) v(xsense.vq2) v(p) v(done)
* The run ends with the second t2. At fast and 0 C the P edge after it once stopped ngspice
* with 'timestep too small' in Q1, and nothing after that edge is measured.
.tran 10n {tp4}

.control
run
let half = v(done)[length(v(done)) - 1] / 2
let below1 = v(vc1) - v(vbe1)
let below2 = v(vc2) - v(vbe1)
let dvbe = v(vbe1) - v(xsense.vq2)

* the second period: t1 from p falling, t2 from p rising
meas tran start1 when v(p)=$&half fall=1
meas tran start2 when v(p)=$&half rise=2
meas tran cross1 when below1=0 rise=1 td=$&start1
meas tran cross2 when below2=0 rise=1 td=$&start2
meas tran near1_from when below1=-0.025 rise=1 td=$&start1
meas tran near1_to when below1=-0.005 rise=1 td=$&start1
meas tran near2_from when below2=-0.015 rise=1 td=$&start2
meas tran near2_to when below2=-0.005 rise=1 td=$&start2
meas tran vbe1_v find v(vbe1) when below1=0 rise=1 td=$&start1
meas tran dvbe_v find dvbe when below2=0 rise=1 td=$&start2
meas tran vbe1_t2_v find v(vbe1) when below2=0 rise=1 td=$&start2

let ramp1_us = (cross1 - start1) * 1e6
let ramp2_us = (cross2 - start2) * 1e6
let slope1 = 0.020 / (near1_to - near1_from)
let slope2 = 0.010 / (near2_to - near2_from)
print ramp1_us ramp2_us slope1 slope2 vbe1_v vbe1_t2_v dvbe_v
.endc
.end
