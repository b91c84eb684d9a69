* model_ramps: slope and starting point of the C1 and C2 ramps, phases set by the bench
.param t1w=20u t2w=20u

* supply through its source resistance
vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10

* bench reference, 100 nA sunk from the mirror diode
iref iref 0 100n
cref iref 0 1p

* the front end less its logic; the comparator loads the ramps
xbias vdda 0 iref vbe1 ib2 ib3 vbp vbpc vbn vbd bias
xsense vdda 0 ib2 ib3 vbe1 vc1 vc2 ph1 ph1b ph2 ph2b rst1 sense
xcomp vdda 0 vc1 vc2 vbe1 sel1b sel2b sel2 selcb half halfb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b
+ prea vbp vbpc vbn vbd aout core
xschmitt vdda 0 aout cmp prea schmitt
xdrivers vdda 0 p done pre trim0 trim1 trim2 trim3 trim4 trim5 ph1 ph1b ph2 ph2b rst1
+ sel1b sel2b sel2 selcb prea t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb drivers
ccmp cmp 0 10f

* Logic outputs through 2 kohm, code 32. Done rises at 5 us, then t1, t2 and t1 again with
* the bench's own lengths: the t2 ramp follows a t1 and the measured t1 ramp follows a t2.
.param tp1={5u + t1w} tp2={5u + t1w + t2w} tp3={5u + 2*t1w + t2w}
vdone done_src 0 pwl(0 0 5u 0 5.001u {vddd})
rdone done_src done 2k
vp p_src 0 pwl(0 0 {tp1} 0 {tp1 + 1n} {vddd} {tp2} {vddd} {tp2 + 1n} 0)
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

.nodeset v(cmp)=0 v(aout)={vdd}
.save v(vc1) v(vc2) v(vbe1) v(xsense.vq2) v(p) v(done)
* The step is held to 50 ns. An earlier revision stopped once with 'timestep too small' in Q1
* early in t2 (tt, 125 C) at 20 ns and ran at 10 ns; this one ran at 50 ns at every
* temperature of the three corners.
.tran 10n {tp3} 0 50n

.control
run
let half = v(done)[length(v(done)) - 1] / 2
let below1 = v(vc1) - v(vbe1)
let below2 = v(vc2) - v(vbe1)
let charge2 = v(vc2) - v(xsense.vq2)
meas tran start0 when v(done)=$&half rise=1
meas tran start1 when v(p)=$&half fall=1
meas tran start2 when v(p)=$&half rise=1

* each ramp's slope just below VBE1, then its straight line back to the phase edge
meas tran near1_from when below1=-0.025 rise=1 td=$&start1
meas tran near1_to when below1=-0.005 rise=1 td=$&start1
meas tran near2_from when below2=-0.015 rise=1 td=$&start2
meas tran near2_to when below2=-0.005 rise=1 td=$&start2
meas tran vc1_from find v(vc1) at=$&near1_from
meas tran vc1_to find v(vc1) at=$&near1_to
meas tran c2_from find charge2 at=$&near2_from
meas tran c2_to find charge2 at=$&near2_to
meas tran cross1 when below1=0 rise=1 td=$&start1
meas tran cross2 when below2=0 rise=1 td=$&start2

* VBE1 rises as each ramp nears it; the rise is kept against VBE1 as done rises
meas tran vbe1_before find v(vbe1) at=$&start0
meas tran vbe1_cross1 find v(vbe1) at=$&cross1
meas tran vbe1_cross2 find v(vbe1) at=$&cross2

let slope1 = (vc1_to - vc1_from) / (near1_to - near1_from)
let slope2 = (c2_to - c2_from) / (near2_to - near2_from)
let start1_v = vc1_from - slope1 * (near1_from - start1)
let start2_v = c2_from - slope2 * (near2_from - start2)
let rise1 = vbe1_cross1 - vbe1_before
let rise2 = vbe1_cross2 - vbe1_before
let ramp1_us = (cross1 - start1) * 1e6
let ramp2_us = (cross2 - start2) * 1e6
print slope1 slope2 start1_v start2_v rise1 rise2 ramp1_us ramp2_us
.endc
.end
