* offset: calibrate, then the input offset on the VC2 path at the locked code and at mid-scale
.param trst=5u ovr=0 code=32
.param rovr='ovr > 0.5 ? 10 : 1e12'

vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10
vsupd vddd_src 0 {vddd}
rsupd vddd_src vddd 10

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
vdiff vc2_off vc2_src dc 0
rvc2 vc2_off vc2 10k
rvc1 vc1 0 10k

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

xcomp vdda 0 vc1 vc2 vbe1 sel1b sel2b sel2 selcb half halfb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b
+ prea vbp vbpc vbn vbd aout core
xschmitt vdda 0 aout cmp prea schmitt
xdrivers vdda 0 p done pre trim0 trim1 trim2 trim3 trim4 trim5 ph1 ph1b ph2 ph2b rst1
+ sel1b sel2b sel2 selcb prea t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb drivers
.include ../top/logic_cosim.spice
xlogic vddd 0 clk_d rst_n cmp p_logic done pre trim0 trim1 trim2 trim3 trim4 trim5 lortherm_logic_dclk

* clock and reset
* The clock is a digital source into the logic's digital clock pin, which saves the transient
* the time points at each analog clock edge (a quarter of the CPU time), and stops low once
* done is up.
.include ../top/bench_clock.spice
xclk done 0 clk_d bench_clock freq=1e6
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+5n} {vddd})
rrst rst_src rst_n 1k

* With ovr=1 these 10 ohm sources override the logic: PWM state t2 (mux on VC2), done,
* no pre-set, and the code given.
.param bit0='code - 2*floor(code/2)' bit1='floor(code/2) - 2*floor(code/4)' bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8) - 2*floor(code/16)' bit4='floor(code/16) - 2*floor(code/32)' bit5='floor(code/32)'
vp p_src 0 {ovr*vddd}
rp p_src p 10
cp_logic p_logic 0 5f
vodone odone 0 {vddd}
rodone odone done {rovr}
vopre opre 0 0
ropre opre pre {rovr}
vot0 ot0 0 {bit0*vddd}
rot0 ot0 trim0 {rovr}
vot1 ot1 0 {bit1*vddd}
rot1 ot1 trim1 {rovr}
vot2 ot2 0 {bit2*vddd}
rot2 ot2 trim2 {rovr}
vot3 ot3 0 {bit3*vddd}
rot3 ot3 trim3 {rovr}
vot4 ot4 0 {bit4*vddd}
rot4 ot4 trim4 {rovr}
vot5 ot5 0 {bit5*vddd}
rot5 ot5 trim5 {rovr}

.nodeset v(cmp)=0 v(aout)={vdd}

.save v(vdda) v(aout) v(cmp) v(pin) v(vddd) v(done) v(vbe1) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
* Steps of at most 200 ns: at 400 ns one of the 30 seeds stopped with 'timestep too small'
* where AOUT crept through the Schmitt's upper threshold at the end of a trial.
.tran 20n 332u 0 200n

.control
* Vectors made before the first analysis are seen from every later plot
let aout_low = 0
let fine_from = 0
let fine_to = 0
let coarse_from = 0
let coarse_to = 0
let locked_code = 0
let trip_locked = 0
let trip31 = 0
let trip32 = 0
let vdd_now = @vsupa[dc]
let cmp_half = vdd_now / 2

run
let half = v(vddd)[length(v(vddd)) - 1] / 2
meas tran tdone when v(done)=$&half rise=1
meas tran vbe1_cal find v(vbe1) at=200u
meas tran bit0 find v(trim0) at=329u
meas tran bit1 find v(trim1) at=329u
meas tran bit2 find v(trim2) at=329u
meas tran bit3 find v(trim3) at=329u
meas tran bit4 find v(trim4) at=329u
meas tran bit5 find v(trim5) at=329u
let trim_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half) + 32 * (bit5 gt half)
let locked_code = trim_code
print trim_code vbe1_cal

* Trip at the locked code, with the PWM switch states: the input at which AOUT falls through
* the Schmitt's lower threshold, where CMP rises as t1 and t2 end. The holds and the probe
* are those of the trim bench.
alterparam ovr=1
alterparam code=$&trim_code
reset
alter vdiff dc = -20m
alter vprobe dc = 1
dc vpcmp 5m $&cmp_half 5m
meas dc schmitt_low_v min v(pin) from=5m to=$&cmp_half
let aout_low = schmitt_low_v
print schmitt_low_v
alter vprobe dc = 0

* A coarse sweep over the whole trim reach comes first, so a search that missed by
* millivolts still prints its residual, then two finer sweeps around the edge. The coarse
* sweep's 1 mV steps place the edge well inside the 1 mV either side of the next one, since
* the hold leaves a gain of 1e3 or more.
alter rahold = 1meg
alter rhold = 1k
alter vahold dc = aout_low
let coarse_from = -20m
let coarse_to = 20m
dc vdiff $&coarse_from $&coarse_to 1m
meas dc coarse when v(aout)=$&aout_low fall=1
let fine_from = coarse - 1m
let fine_to = coarse + 1m
dc vdiff $&fine_from $&fine_to 20u
meas dc middle when v(aout)=$&aout_low fall=1
let fine_from = middle - 20u
let fine_to = middle + 20u
dc vdiff $&fine_from $&fine_to 0.4u
meas dc trip when v(aout)=$&aout_low fall=1
let trip_locked = trip
let offset_mv = 1000 * trip
let residual_mv = abs(offset_mv)
print offset_mv residual_mv

* Untrimmed: mid-scale, halfway between the trips at codes 31 and 32, where the offset-binary
* DAC adds nothing. The half-LSB cell would put one code there, but it is on only while done
* is low, and then the mux holds both inputs on VBE1. A code that the search locked is not
* swept again.
let trip32 = trip_locked
if locked_code ne 32
  alterparam code=32
  reset
  alter rahold = 1meg
  alter rhold = 1k
  alter vahold dc = aout_low
  dc vdiff $&coarse_from $&coarse_to 1m
  meas dc coarse when v(aout)=$&aout_low fall=1
  let fine_from = coarse - 1m
  let fine_to = coarse + 1m
  dc vdiff $&fine_from $&fine_to 20u
  meas dc middle when v(aout)=$&aout_low fall=1
  let fine_from = middle - 20u
  let fine_to = middle + 20u
  dc vdiff $&fine_from $&fine_to 0.4u
  meas dc trip when v(aout)=$&aout_low fall=1
  let trip32 = trip
end

* code 31 lies one step (about 0.15 mV) below, so its sweep spans 1 mV either side of
* code 32's trip
let trip31 = trip_locked
if locked_code ne 31
  let fine_from = trip32 - 1m
  let fine_to = trip32 + 1m
  alterparam code=31
  reset
  alter rahold = 1meg
  alter rhold = 1k
  alter vahold dc = aout_low
  dc vdiff $&fine_from $&fine_to 20u
  meas dc middle when v(aout)=$&aout_low fall=1
  let fine_from = middle - 20u
  let fine_to = middle + 20u
  dc vdiff $&fine_from $&fine_to 0.4u
  meas dc trip when v(aout)=$&aout_low fall=1
  let trip31 = trip
end

let untrimmed_mv = 500 * (trip31 + trip32)
let trip31_mv = 1000 * trip31
let trip32_mv = 1000 * trip32
print untrimmed_mv trip31_mv trip32_mv
.endc
.end
