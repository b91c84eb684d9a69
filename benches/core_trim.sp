* core_trim: reach of the trim DAC on the core alone, trip points at codes 0, 31, 32 and 63
.param code=0

vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10

iref iref 0 100n
cref iref 0 1p

* Bench bias from kit devices at the bias cell's sizes, so that only the drawn core
* is a project block here: the reference diode on VBP behind MRX from the IREF pin, IB1
* into Q1, and the gate lines VBPC, VBN and VBD (the trim reference: replica pair, rppd and
* the 272-unit diode)
xmr nr vbp vdda vdda sg13_lv_pmos w=1u l=10u ng=1 m=1
xmrc vbp vbpc nr vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
xm1 n1 vbp vdda vdda sg13_lv_pmos w=1u l=10u ng=1 m=1
xmc1 vbe1 vbpc n1 vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
xm4 n4 vbp vdda vdda sg13_lv_pmos w=1u l=20u ng=1 m=1
xmc4 vbn vbpc n4 vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
xmnb vbn vbn 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 m=1
xmpb vbpc vbpc vdda vdda sg13_lv_pmos w=0.5u l=40u ng=1 m=1
xmns vbpc vbn 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 m=1
xm6 n6 vbp vdda vdda sg13_lv_pmos w=1u l=10u ng=1 m=1
xmc6 ga vbpc n6 vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
xmrx vbp vbe1 iref 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xrv1 ga gr1 0 rppd w=0.5u l=105u m=1 b=0
xrv2 gr1 gr2 0 rppd w=0.5u l=105u m=1 b=0
xrv3 gr2 gr3 0 rppd w=0.5u l=105u m=1 b=0
xrv4 gr3 gb 0 rppd w=0.5u l=105u m=1 b=0
xmgb gb gb gm 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
xmgc gm gm 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
xcq gb 0 cap_cmim w=18u l=18u m=1
xmrt tr vbn 0 0 sg13_lv_nmos w=5.5u l=10u ng=1 m=1
xmra vbd ga tr 0 sg13_lv_nmos w=20u l=2u ng=4 m=1
xmrb nb gb tr 0 sg13_lv_nmos w=20u l=2u ng=4 m=1
xmlb nb nb vdda vdda sg13_lv_pmos w=20u l=20u ng=1 m=1
xmla vbd nb vdda vdda sg13_lv_pmos w=20u l=20u ng=1 m=1
xmpd vbd vbd vdda vdda sg13_lv_pmos w=81.6u l=80u ng=272 m=1

* VBE1 from Q1 on IB1. Its self-heating is off: at 100 nA it is negligible, and with it
* on the operating point needed the transient fallback at slow and failed at fast.
xq1 vbe1 vbe1 0 0 npn13G2 Nx=1 selft=0
cvbe1 vbe1 0 6p

* VC2 input: VBE1 plus the swept difference, through 10 kohm
evc2 vc2_src 0 vbe1 0 1
vdiff vc2_off vc2_src dc 0
rvc2 vc2_off vc2 10k
rvc1 vc1 0 10k

xcore vdda 0 vc1 vc2 vbe1 sel1b sel2b sel2 selcb half halfb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b
+ pre vbp vbpc vbn vbd aout core

* Schmitt trigger on AOUT from kit devices at the schmitt cell's sizes, with its estimated
* wire load, as the load
xs1 nx aout 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=1
xs2 cmp aout nx 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=1
xs3 vdda cmp nx 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=1
xs4 px aout vdda vdda sg13_lv_pmos w=0.5u l=2u ng=1 m=1
xs5 cmp aout px vdda sg13_lv_pmos w=0.5u l=2u ng=1 m=1
xs6 0 cmp px vdda sg13_lv_pmos w=0.5u l=2u ng=1 m=1
xsn nx 0 cap_cmim w=4u l=4u m=1
xsp px 0 cap_cmim w=4u l=4u m=1
xsr cmp pre 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
caout aout 0 10f
ccmp cmp 0 5f

* Control pins in PWM mode, t2 (INP on VC2) and done, as the drivers set them, through 1 kohm:
* Tk follows bit k and TkB its complement, HALF low, pre-set off
.param bit0='code - 2*floor(code/2)' bit1='floor(code/2) - 2*floor(code/4)' bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8) - 2*floor(code/16)' bit4='floor(code/16) - 2*floor(code/32)' bit5='floor(code/32)'
vsel1b sel1b_src 0 {vdd}
rsel1b sel1b_src sel1b 1k
vsel2b sel2b_src 0 0
rsel2b sel2b_src sel2b 1k
vsel2 sel2_src 0 {vdd}
rsel2 sel2_src sel2 1k
vselcb selcb_src 0 {vdd}
rselcb selcb_src selcb 1k
vhalf half_src 0 0
rhalf half_src half 1k
vhalfb halfb_src 0 {vdd}
rhalfb halfb_src halfb 1k
vpre pre_src 0 0
rpre pre_src pre 1k
vt0 t0_src 0 {bit0*vdd}
rt0 t0_src t0 1k
vt1 t1_src 0 {bit1*vdd}
rt1 t1_src t1 1k
vt2 t2_src 0 {bit2*vdd}
rt2 t2_src t2 1k
vt3 t3_src 0 {bit3*vdd}
rt3 t3_src t3 1k
vt4 t4_src 0 {bit4*vdd}
rt4 t4_src t4 1k
vt5 t5_src 0 {bit5*vdd}
rt5 t5_src t5 1k
vt0b t0b_src 0 {(1-bit0)*vdd}
rt0b t0b_src t0b 1k
vt1b t1b_src 0 {(1-bit1)*vdd}
rt1b t1b_src t1b 1k
vt2b t2b_src 0 {(1-bit2)*vdd}
rt2b t2b_src t2b 1k
vt3b t3b_src 0 {(1-bit3)*vdd}
rt3b t3b_src t3b 1k
vt4b t4b_src 0 {(1-bit4)*vdd}
rt4b t4b_src t4b 1k
vt5b t5b_src 0 {(1-bit5)*vdd}
rt5b t5b_src t5b 1k

* The sweeps start 16 mV below the trip: AOUT high, CMP low, the amplifier's inner
* nodes near their values there at the slow corner.
.nodeset v(cmp)=0 v(aout)={vdd} v(nx)=0 v(px)=0.08
.nodeset v(vbp)={vdd-0.54} v(vbpc)={vdd-0.69} v(vbn)=0.31 v(vbd)={vdd-0.46} v(vbe1)=0.66
.nodeset v(xcore.xamp.x1)=0.65 v(xcore.xamp.x2)=0.02 v(xcore.xamp.na)=0.32 v(xcore.xamp.nb)=0.02
.nodeset v(xcore.xamp.tail)=0.39 v(xcore.xamp.vref)=0.52 v(xcore.fa)={vdd-0.23} v(xcore.fb)={vdd-0.25}

* With a gain of some 1e5, Newton misses the default 1 uV node tolerance at the points
* next to the trip and restarts them from scratch, which at the slow corner ends in the
* transient fallback. 100 uV on AOUT is well under a nanovolt at the input.
.option vntol=100u

.control
let trips = vector(4)
let n = 0
let vdd_now = 0
* The code is changed on the sources, not by reset, so that each sweep starts from the
* last solution.
foreach c 0 31 32 63
  if n gt 0
    let code = $c
    let bit = vector(6)
    let k = 0
    while k lt 6
      let bit[k] = floor(code / 2^k) - 2 * floor(code / 2^(k + 1))
      let k = k + 1
    end
    alter vt0 dc = bit[0] * vdd_now
    alter vt1 dc = bit[1] * vdd_now
    alter vt2 dc = bit[2] * vdd_now
    alter vt3 dc = bit[3] * vdd_now
    alter vt4 dc = bit[4] * vdd_now
    alter vt5 dc = bit[5] * vdd_now
    alter vt0b dc = (1 - bit[0]) * vdd_now
    alter vt1b dc = (1 - bit[1]) * vdd_now
    alter vt2b dc = (1 - bit[2]) * vdd_now
    alter vt3b dc = (1 - bit[3]) * vdd_now
    alter vt4b dc = (1 - bit[4]) * vdd_now
    alter vt5b dc = (1 - bit[5]) * vdd_now
  end
  dc vdiff -16m 16m 10u
  let vdd_now = v(vdda_src)[0]
  let level = v(vdda)[0] / 2
  meas dc trip when v(aout)=level fall=1
  let trips[n] = trip
  let n = n + 1
end
let lsb = (trips[3] - trips[0]) / 63
let centre = (trips[1] + trips[2]) / 2
let reach_low = centre - trips[0]
let reach_high = trips[3] - centre
let range_mv = 1000 * reach_low
if reach_high lt reach_low
  let range_mv = 1000 * reach_high
end
let lsb_mv = 1000 * lsb
let trip0_mv = 1000 * trips[0]
let trip63_mv = 1000 * trips[3]
let centre_mv = 1000 * centre
print range_mv lsb_mv trip0_mv trip63_mv centre_mv
.endc
.end
