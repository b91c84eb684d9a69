* slope: C1 and C2 ramps against IB3/C, and the leakage into each ramp near its crossing
.param done0=0 p0=0 t1w=30u
.param rhold1=1e15 rhold2=1e15 frac1=1 frac2=1 offset1=5m offset2=5m

* supply through its source resistance
vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10

* bench reference, 100 nA sunk from the mirror diode
iref iref 0 100n
cref iref 0 1p

* the front end less its logic; the comparator's input pair loads the mux
xbias vdda 0 iref vbe1 ib2 ib3 vbp vbpc vbn vbd bias
xsense vdda 0 ib2 ib3 vbe1 vc1 vc2 ph1 ph1b ph2 ph2b rst1 sense
xcomp vdda 0 vc1 vc2 vbe1 sel1b sel2b sel2 selcb half halfb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b
+ prea vbp vbpc vbn vbd aout core
xschmitt vdda 0 aout cmp prea schmitt
xdrivers vdda 0 p done pre trim0 trim1 trim2 trim3 trim4 trim5 ph1 ph1b ph2 ph2b rst1
+ sel1b sel2b sel2 selcb prea t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb drivers
ccmp cmp 0 10f

* logic outputs through 1 kohm: done at 5 us, 30 us of t1, then t2, code 32
vdone done_src 0 pwl(0 {done0*vddd} 5u {done0*vddd} 5.005u {vddd})
rdone done_src done 1k
vp p_src 0 pwl(0 {p0*vddd} {5u + t1w} {p0*vddd} {5.005u + t1w} {vddd})
rp p_src p 1k
vpre pre_src 0 0
rpre pre_src pre 1k
vtrim5 trim5_src 0 {vddd}
rtrim5 trim5_src trim5 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k

* Holding probes for the leakage runs. Each returns its current where the capacitor's
* bottom plate does, so in the t2 runs Q2 carries IB3 as it does through C2. They hold a
* share of the ramp below VBE1 (frac) less an offset, and are open (1e15 ohm) in the transient.
ehold1 hold1_ref 0 vbe1 0 {frac1}
vhold1 hold1_ref hold1 {offset1}
rhold1 hold1 vc1 {rhold1}
ehold2 hold2_ref xsense.vq2 vbe1 xsense.vq2 {frac2}
vhold2 hold2_ref hold2 {offset2}
rhold2 hold2 vc2 {rhold2}

.nodeset v(cmp)=0 v(aout)={vdd}
.save v(vc1) v(vc2) v(vbe1) i(vhold1) i(vhold2) @n.xbias.xmc3.nsg13_lv_pmos[ids]

.control
let held = vector(5)
let along1 = vector(8)
let along2 = vector(4)
let k1 = 0
let k2 = 0

* t1 with VC1 held 5 mV below VBE1: the probe sinks IB3 plus the leakage into VC1
alterparam done0=1
alterparam rhold1=1k
reset
op
let held[0] = -i(vhold1)
let held[1] = @n.xbias.xmc3.nsg13_lv_pmos[ids]
let held[4] = v(vbe1)

* leakage along the C1 ramp, at the middles of eight equal steps from 0 V to VBE1
alterparam offset1=0
foreach share 0.0625 0.1875 0.3125 0.4375 0.5625 0.6875 0.8125 0.9375
  alterparam frac1=$share
  reset
  op
  let along1[k1] = -i(vhold1) - @n.xbias.xmc3.nsg13_lv_pmos[ids]
  let k1 = k1 + 1
end

* t2 with VC2 held 5 mV below VBE1
alterparam frac1=1
alterparam offset1=5m
alterparam rhold1=1e15
alterparam rhold2=1k
alterparam p0=1
reset
op
let held[2] = -i(vhold2)
let held[3] = @n.xbias.xmc3.nsg13_lv_pmos[ids]

* leakage along the C2 ramp, at the middles of four steps from VBE2 to VBE1
alterparam offset2=0
foreach share 0.125 0.375 0.625 0.875
  alterparam frac2=$share
  reset
  op
  let along2[k2] = -i(vhold2) - @n.xbias.xmc3.nsg13_lv_pmos[ids]
  let k2 = k2 + 1
end

* capacitances

* One t1 and one t2 ramp, each slope taken just below VBE1. t1 ends about where the
* comparator would end it (C1's ramp to VBE1, its load and the crossing delay), because a
* longer t1 takes IB3's source out of saturation and its recovery kicks Q2's node.
let t1_end = 1.05 * c_vc1 * held[4] / held[1] + 2u
alterparam t1w = $&t1_end
alterparam frac2=1
alterparam offset2=5m
alterparam rhold2=1e15
alterparam p0=0
alterparam done0=0
reset
* Steps of at most 50 ns, at trtol 1: the figures of 20 ns to 0.0001 % of IB3 and 0.001 in the
* ratio at tt, slow, fast and every crossing, for a fifth less CPU time. At trtol 7 and 50 ns
* the sf_27 crossing stopped with 'timestep too small' where the Schmitt trigger snaps back.
tran 10n 70u 0 50n
let below1 = v(vc1) - v(vbe1)
let below2 = v(vc2) - v(vbe1)
meas tran vc1_from when below1=-0.025 rise=1
meas tran vc1_to when below1=-0.005 rise=1
meas tran vc2_from when below2=-0.015 rise=1
meas tran vc2_to when below2=-0.005 rise=1
let slope_vc1 = 0.020 / (vc1_to - vc1_from)
let slope_vc2 = 0.010 / (vc2_to - vc2_from)

let hold_vc1 = held[0]
let ib3_t1 = held[1]
let hold_vc2 = held[2]
let ib3_t2 = held[3]
let along_vc1 = mean(along1)
let along_vc2 = mean(along2)
print slope_vc1 slope_vc2 hold_vc1 ib3_t1 hold_vc2 ib3_t2 along_vc1 along_vc2
.endc
.end
