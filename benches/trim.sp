* trim: reach of the trim DAC, trip points (CMP rising) at codes 0, 31, 32 and 63
.param code=0 vdiff=0

vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10

iref iref 0 100n
cref iref 0 1p

* Q1 stands in for the sense block, so VBE1 is real and biased by IB1. Its self-heating is
* off: at 60 nW it warms by well under 1 mK, and its thermal node stalls Newton near the trip.
xbias vdda 0 iref vbe1 ib2 ib3 vbp vbpc vbn vbd bias
xq1 vbe1 vbe1 0 0 npn13G2 Nx=1 selft=0
xcvbe1 vbe1 0 cap_cmim w=63.2u l=63.2u
rib2 ib2 0 1meg
rib3 ib3 0 1meg

* VC2 input: VBE1 plus the swept difference, through 10 kohm
evc2 vc2_src 0 vbe1 0 1
vdiff vc2_off vc2_src dc 0 ac 1
rvc2 vc2_off vc2 10k
rvc1 vc1 0 10k

xcomp vdda 0 vc1 vc2 vbe1 sel1b sel2b sel2 selcb half halfb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b
+ prea vbp vbpc vbn vbd aout core
xschmitt vdda 0 aout cmp prea schmitt
xdrivers vdda 0 p done pre trim0 trim1 trim2 trim3 trim4 trim5 ph1 ph1b ph2 ph2b rst1
+ sel1b sel2b sel2 selcb prea t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb drivers
ccmp cmp 0 5f

* Holds for the measuring sweeps, idle at 1e12 ohm. The trip is read where the AOUT hold,
* set to a Schmitt threshold, carries no current, so the comparator stands exactly as it would
* free. Through 1 Mohm the hold brings the gain down to 1e3 to 1e4 along the sweep, and .dc
* converges at every point; free, the gain of up to 1e7 at slow sends points to the transient
* operating point. CMP is held low through 1 kohm, so the Schmitt keeps its state before the
* edge and has one solution.
vahold ahold 0 0
rahold ahold aout 1e12
vhold hold 0 0
rhold hold cmp 1e12

* Schmitt probe: a copy of the cell whose output is held by vpcmp, while bpin moves its input
* until vpcmp carries no current. Sweeping vpcmp traces the whole transfer curve, middle branch
* included, so both thresholds are read without a snap. Off, bpin parks the input at VDDA.
xprobe vdda 0 pin pcmp 0 schmitt
vpcmp pcmp 0 0
vprobe probe_on 0 0
bpin pin 0 v = v(probe_on) * ({vdd/2} + {vdd/2} * tanh(2e10 * i(vpcmp) / {vdd})) + (1 - v(probe_on)) * {vdd}

* drivers' inputs: PWM state t2, done, code from the parameter, through 1 kohm
.param bit0='code - 2*floor(code/2)' bit1='floor(code/2) - 2*floor(code/4)' bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8) - 2*floor(code/16)' bit4='floor(code/16) - 2*floor(code/32)' bit5='floor(code/32)'
vp p_src 0 {vddd}
rp p_src p 1k
vdone done_src 0 {vddd}
rdone done_src done 1k
vpre pre_src 0 0
rpre pre_src pre 1k
vtr0 tr0 0 {bit0*vddd}
rtr0 tr0 trim0 1k
vtr1 tr1 0 {bit1*vddd}
rtr1 tr1 trim1 1k
vtr2 tr2 0 {bit2*vddd}
rtr2 tr2 trim2 1k
vtr3 tr3 0 {bit3*vddd}
rtr3 tr3 trim3 1k
vtr4 tr4 0 {bit4*vddd}
rtr4 tr4 trim4 1k
vtr5 tr5 0 {bit5*vddd}
rtr5 tr5 trim5 1k

* Sweeps start far below the trip: AOUT high, CMP low
.nodeset v(cmp)=0 v(aout)={vdd}

.control
* Vectors made before the first analysis are seen from every later plot
let trips = vector(5)
let thresholds = vector(2)
let codes = vector(5)
let levels = vector(5)
let bits = vector(6)
let code = 0
let level = 0
let vdd_logic = 0
let aout_low = 0
let aout_high = 0
let trip_high = 0
let fine_from = 0
let fine_to = 0
let fine_step = 0
let vdd_now = @vsupa[dc]
let cmp_top = vdd_now - 5m
let cmp_half = vdd_now / 2

* Schmitt thresholds: lowest and highest input along the probe's curve, with the comparator
* far below its trip. Steps of 5 mV find them within 20 uV of 1 mV steps, in a fifth of the
* time.
alter vdiff dc = -16m
alter vprobe dc = 1
dc vpcmp 5m $&cmp_top 5m
meas dc probe_low min v(pin) from=5m to=$&cmp_half
meas dc probe_high max v(pin) from=$&cmp_half to=$&cmp_top
let aout_low = probe_low
let aout_high = probe_high
let thresholds[0] = probe_low
let thresholds[1] = probe_high
alter vprobe dc = 0

* Each trip is the input at which AOUT falls through a Schmitt threshold: the lower one,
* where CMP rises, at codes 0, 31, 32 and 63, and the upper one at code 32 for the gain.
* A 250 uV sweep over the whole reach finds it, a 5 uV sweep 250 uV either side narrows it,
* and a 0.1 uV sweep 5 uV either side reads it. Each sweep starts from its own operating
* point, which costs more than its points. The end codes only set the reach, so they are
* read in 0.5 uV steps, since their points take five to twelve times as long as those of
* the middle codes.
let codes[0] = 0
let codes[1] = 31
let codes[2] = 32
let codes[3] = 63
let codes[4] = 32
let levels[0] = aout_low
let levels[1] = aout_low
let levels[2] = aout_low
let levels[3] = aout_low
let levels[4] = aout_high
let vdd_logic = v(p_src)[0]
alter rahold = 1meg
alter rhold = 1k
* The code is set on the sources, so the netlist is parsed once
foreach i 0 1 2 3 4
  let code = codes[$i]
  let level = levels[$i]
  let k = 0
  while k lt 6
    let bits[k] = (floor(code / 2^k) - 2 * floor(code / 2^(k + 1))) * vdd_logic
    let k = k + 1
  end
  alter vtr0 dc = bits[0]
  alter vtr1 dc = bits[1]
  alter vtr2 dc = bits[2]
  alter vtr3 dc = bits[3]
  alter vtr4 dc = bits[4]
  alter vtr5 dc = bits[5]
  alter vahold dc = level
  dc vdiff -16m 16m 250u
  meas dc coarse when v(aout)=$&level fall=1
  let fine_from = coarse - 250u
  let fine_to = coarse + 250u
  dc vdiff $&fine_from $&fine_to 5u
  meas dc middle when v(aout)=$&level fall=1
  let fine_from = middle - 5u
  let fine_to = middle + 5u
  let fine_step = 0.1u
  if code eq 0
    let fine_step = 0.5u
  end
  if code eq 63
    let fine_step = 0.5u
  end
  dc vdiff $&fine_from $&fine_to $&fine_step
  meas dc trip when v(aout)=$&level fall=1
  let trips[$i] = trip
end
let trip_high = trips[4]

let gain = (thresholds[1] - thresholds[0]) / (trips[2] - trip_high)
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
let schmitt_low_v = thresholds[0]
let schmitt_high_v = thresholds[1]
print range_mv lsb_mv trip0_mv trip63_mv centre_mv schmitt_low_v schmitt_high_v gain
.endc
.end
