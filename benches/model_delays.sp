* model_delays: the comparator's edge on bench ramps of given slope and starting overdrive
.param t1w=20u t2w=20u code=32 slope1=33k slope2=3.6k low1=-0.6 low2=-0.05 vbe1_start=0.6

* supply through its source resistance
vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10

iref iref 0 100n
cref iref 0 1p

* Q1 stands in for the sense block, so VBE1 is real and biased by IB1
xbias vdda 0 iref vbe1 ib2 ib3 vbp vbpc vbn vbd bias
xq1 vbe1 vbe1 0 0 npn13G2 Nx=1 selft=0
xcvbe1 vbe1 0 cap_cmim w=63.2u l=63.2u
rib2 ib2 0 1meg
rib3 ib3 0 1meg

* Each ramp starts its overdrive below VBE1 at its phase edge, rises at its slope until the
* phase ends and is reset while the other phase runs, as C1 and C2 are. 10 kohm feeds each.
.param tp1={5u + t1w} tp2={5u + t1w + t2w}
vramp1 r1 0 pwl(0 {low1} 5u {low1} {tp1} {low1 + slope1*t1w} {tp1 + 100n} {low1})
evc1 vc1_src 0 vol='max(v(vbe1) + v(r1), 0)'
rvc1 vc1_src vc1 10k
vramp2 r2 0 pwl(0 {low2} {tp1} {low2} {tp2} {low2 + slope2*t2w})
evc2 vc2_src 0 vol='max(v(vbe1) + v(r2), 0)'
rvc2 vc2_src vc2 10k

xcomp vdda 0 vc1 vc2 vbe1 sel1b sel2b sel2 selcb half halfb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b
+ prea vbp vbpc vbn vbd aout core
xschmitt vdda 0 aout cmp prea schmitt
xdrivers vdda 0 p done pre trim0 trim1 trim2 trim3 trim4 trim5 ph1 ph1b ph2 ph2b rst1
+ sel1b sel2b sel2 selcb prea t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb drivers
ccmp cmp 0 10f

* logic outputs through 2 kohm, the trim at the bench's code
vdone done_src 0 pwl(0 0 5u 0 5.001u {vddd})
rdone done_src done 2k
vp p_src 0 pwl(0 0 {tp1} 0 {tp1 + 1n} {vddd})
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

* The ramps follow VBE1, so the operating point has a second solution with VBE1 and both
* ramps below ground (found once at tt and 100 C). VBE1 starts at the sense run's value.
.nodeset v(cmp)=0 v(aout)={vdd} v(vbe1)={vbe1_start}
.save v(cmp) v(p) v(done) v(vdda)
.tran 20n {tp2} 0 20n

.control
run
let half = v(done)[length(v(done)) - 1] / 2
let cmp_half = v(vdda)[0] / 2
meas tran start1 when v(done)=$&half rise=1
meas tran start2 when v(p)=$&half rise=1
* edges in the first 0.3 us of a phase belong to the previous one
let skip1 = start1 + 0.3u
let skip2 = start2 + 0.3u
meas tran edge1 when v(cmp)=$&cmp_half rise=1 td=$&skip1
meas tran edge2 when v(cmp)=$&cmp_half rise=1 td=$&skip2
let phase1_us = (edge1 - start1) * 1e6
let phase2_us = (edge2 - start2) * 1e6
print phase1_us phase2_us
.endc
.end
