# Design failures

Each entry is a failure met while building the front end, with its cause and the fix.

## Bias cell would not find its operating point
Cause: the reference branch was drawn with a zero-ohm resistor between IREF and the mirror
gate line, and ngspice's operating point stalled on it.
Fix: IREF is the mirror gate line itself, so the amplifier takes VBP from the IREF net.

## NMOS trim DAC units at fast and 125 C
Cause: the first DAC used NMOS units of about 1 nA from a wide NMOS reference diode. At ff
and 125 C the long-channel NMOS threshold is so low that the reference sat at 44 mV,
below four thermal voltages, and a unit with its gate at 0 V still carried 0.7 nA. The
unit current rose by half and one LSB grew to 0.4 mV, twice the residual limit.
Fix: PMOS units (0.3/80 um), whose threshold stays above 0.25 V, fed from a reference of
nine units carrying 10 nA. The 10 nA comes from counted units (one mirror unit into a
diode of ten NMOS units, one of which is copied), so no ratio rests on W/L alone. The
unit now carries 1.10 nA within 1 % from ss at 0 C to ff at 125 C in a bias-only run.

## Second stage tripped where the mirror cascode had no headroom
Cause: the second-stage NMOS (2/10 um) tripped with X2 at 0.2 V at ff and 125 C, below
what the low-voltage cascode mirror needs, so the first stage's gain fell to about 26 and
a systematic offset of 1.4 mV appeared.
Fix: the second stage is sized as the mirror device (1/10 um) with a 0.2 uA load, so X2
trips near X1. The systematic offset at fast is still about 1.2 mV and is trimmed out;
the first stage's gain at fast and 125 C stays low and is a task for the corners work.

## Pre-set switch leaking into the high-impedance node
Cause: a thin-oxide 0.3/0.13 um NMOS between X2 and AOUT, off with its gate at 0 V, is
well inside its subthreshold region at ff and 125 C.
Fix: a thick-oxide NMOS (0.5/0.5 um).

## Crossing delay of 2.6 us on the C2 ramp
Cause: 0.5 pF on the first stage's output made the C2 crossing slow and moved D by
about 2 pp at 27 C.
Fix: 0.12 pF, which gives a delay near the noise plan's value.

## Transient stopped at a comparator edge
Cause: the Schmitt trigger's regeneration, with only a few fF on its inner nodes, stopped
ngspice with 'timestep too small' in some whole-front-end runs (0 C, slow and fast
corners). The message named Q1, which was not the cause.
Fix: 0.5 um wide, 2 um long devices, a 6 fF MIM capacitor on each inner node and 10 fF of
logic input and wire load on CMP. The snap now takes a few ns, which nothing in the
front end notices, and the three runs that had failed completed.

## .dc sweeps stopped at the Schmitt snap
Cause: in the trim and offset benches the Schmitt trigger flips inside the sweep, and
Newton's method ran out of iterations there (and at the first operating point).
Fix: a node set of CMP low and AOUT high for the first point, and itl1 = itl2 = 500.

## Triangle trip points in the offset bench
Cause: the comparator integrates its input, so a slow triangle crossed 100 us late and
the falling crossing fell outside the run.
Fix: the offset is the trip point of a .dc sweep at the locked code, with the logic's
outputs held by 10 ohm bench sources after calibration.

## Noise analysis aborted
Cause: the .noise input source had no AC magnitude.
Fix: the swept source in the trim bench carries `ac 1`.

## Standard-cell logic stops ngspice
Cause: the synthesised logic on the kit's transistor netlists stops ngspice with 'timestep
too small' at clock edges at reltol 1e-4, alone as well as in the whole front end, for
every other setting tried (trtol, chgtol, itl4, gmin, rshunt, cshunt, trap, Gear order 1).
A plain chain of the kit's flip-flops fails the same way.
Fix: the supply bench runs the logic alone at reltol 1e-5 for 20 us (13 whole clock cycles
after reset), which completes in about 300 s of one core, and checks its reset
synchroniser and settle counter against the RTL at every cycle. The whole front end runs
separately with the logic in d_cosim for the VDDA current.

## First stage's gain collapsed at fast and 125 C
Cause: with the low-voltage cascode mirror, the mirror devices (1/10 um) ran near strong
inversion at ff and 125 C, where the long-channel NMOS threshold is near zero. Their drains
sat at 0.13 V, below their saturation voltage, and X2 tripped at 0.20 V, so the output
cascode had 76 mV across it. The first stage's gain was about 30 and the comparator's DC
gain 1650, which referred the Schmitt's hysteresis to 0.18 mV at the input.
Fix: a classic cascode mirror (2/10 um mirror, 2/4 um cascodes with their gates on X1), so
both mirror drains sit at one gate-source voltage whatever the threshold. The second-stage
NMOS is 0.5/40 um, so X2 trips at 0.46 V or more, and the PMOS cascodes are 2 um long. The
DC gain is now 5e4 at fast and over 2e5 at tt and slow (trim bench), and the VBNC bias
branch is gone (50 nA less).

## Calibration decided at the Schmitt's upper threshold
Cause: the pre-set shorted X2 to AOUT, which leaves AOUT at about 0.2 V, below the Schmitt's
low threshold, so CMP started high and a bit was cleared only when AOUT rose through the
upper threshold. PWM mode ends t1 and t2 when AOUT falls through the lower one, so the two
modes decided 0.29 V of AOUT apart.
Fix: the Schmitt's CMP is pulled low while PRE is asserted, and the pre-set holds X2 at the
level where the second stage balances, so AOUT starts inside the hysteresis band with CMP
low. A trial then ends in CMP rising exactly when AOUT falls through the lower threshold,
as t1 and t2 do.

## Newton stalled near the trip with a switch from X2 to AOUT
Cause: the pre-set switch between X2 and AOUT, off in PWM mode, couples AOUT back into X2
through its off state while AOUT crosses X2. Near the trip ngspice's .dc sweeps lost
convergence on single points, restarted from scratch, and fell back on the transient
operating point, which moved one trip by 25 uV.
Fix: the pre-set takes X2 to VREF, a diode-connected replica of the second stage (M5R and
M6R, 0.2 uA). The .dc sweeps at fast and tt now run without the fallback.

## Slow, high-gain .dc sweeps fell back
Cause: at slow the comparator's gain is over 3e5 (near 1e7 right at the window), and with the
Schmitt trigger on AOUT the cascade from the input to CMP is higher still. A few sweep points near the trip missed
convergence, and ngspice solved them by source stepping or, once or twice a run, by the
transient operating point. Tried without success: a finer or coarser step, vntol, abstol, gmin, itl2, KLU, node sets of
the amplifier's nodes, starting each sweep from the last solution, and, in place of the
sweeps, slow transient ramps (these stop with 'timestep too small' at the Schmitt's snap).
Holding the Schmitt's output low, so that the DC problem has one solution, was not enough
either. With AOUT free, a 0.2 uV sweep at code 0 still sent six points to the transient
operating point, three of them 30 to 40 uV below the trip, and single operating points
within 2 uV of the trip needed it in 9 of 12 tries from three starting guesses. The
transient operating point leaves X2 at 0.09 V and AOUT at its rail, which is no DC state of
the circuit, and the converged points between them were not monotonic.
Fix: the trim and offset benches read each trip with AOUT held at the Schmitt's lower
threshold by a bench source through 1 Mohm, and take the input at which that source carries
no current. There the comparator stands exactly as it would free, while along the sweep the
1 Mohm brings the gain down to about 1e4 and every point converges from the last one. CMP
is held low through 1 kohm, which keeps the Schmitt in its state before the edge. The
thresholds come from a probe copy of the Schmitt in the same deck. Both benches now run at
tt, slow, fast and at every crossing without the transient operating point. A few points
(the first of a sweep, and some at fast and at sf) still need gmin or source stepping,
which is harmless here: with both holds in place the circuit has one DC solution, and
those methods end on it.

## Unequal leakage on the ramps at fast and 125 C
Cause: VC2 carried S2's PMOS drain junction and two NMOS junctions (S2's NMOS and the mux's
VC2 NMOS) that VC1 did not, so at ff and 125 C VC2 took 0.2 % of IB3 more than VC1 near
the crossing.
Fix: junction dummies on VC1 (SD1, a PMOS with drain and source on VC1 and its gate at
VDDA, and SD2, the NMOS equivalent). A gate-on NMOS dummy matched the mux's gate current
at the crossing but leaked 1.3 nA with VC1 at 0 V and moved D by 0.074 pp, so it was
dropped. The averaged difference along the ramps is 0.039 % of IB3 at fast (slope bench).

## Leakage probe on VC2 returned to ground
Cause: C2 passes no DC current, so with the slope bench's probe returned to ground Q2
carried nothing. Q2's node fell to 80 mV and S2's NMOS leaked 450 pA out of VC2.
Fix: the probe returns its current into Q2's node, as C2 does.

## Slope bench stopped at the Schmitt snap
Cause: 'timestep too small' at 35.9 us at tt, where the Schmitt trigger snaps back after
t2 starts. The message named Q1.
Fix: a 10 ns maximum step in the slope bench's transient.

## Duty-cycle extractor passed glitches, overshoot and a stuck line
Cause: one threshold midway between the record's minimum and maximum, no hysteresis and no
width check. A 2 to 9 ns full-swing glitch counted as a period (12 instead of 11, D = 50.1 %
for 55 %), a 5 ns overshoot to 2.4 V moved D to 47 %, and a constant line with 1 uV of noise
passed as 86 periods at D = 42 %.
Fix: edges at 0.6 (rising) and 0.4 (falling) of VDDD from the saved v(vddd) column. A pulse
under 1 us after done fails as a glitch, and a line without both edges after done fails as
stuck. Cases in tests/cases (overshoot.dat, glitch.dat, stuck.dat).

## Typ bench ended after exactly eight periods at slow and 125 C
Cause: 700 us with DONE at 310 us left room for 8 periods of 41.9 us.
Fix: 850 us.

## Logic at 1.2 V at every corner
Cause: .param vddd=1.2 in the typ, trim and offset benches came after the corner's vddd
and replaced it, because ngspice keeps the last definition. PWM reached 1.2018 V in a slow
run.
Fix: the benches take vddd from the corner.

## Noise bench band, sources and trip point
Cause: the C1 crossing used the C2 band 1/(2 td2) although td1 is about half of td2. The
VBE1 node, Q2's node and IB3 were formulas (kT/2C, 4qI). The trip was where AOUT crossed
VDDA/2.
Fix: a band per crossing, .noise of the analog core in each phase for the nodes, IB3's
.noise current integrated over both ramps, and the trip where CMP rises in an upward sweep.

## Pre-set through a thick-oxide switch missed the replica level
Cause: the thick-oxide NMOS from X2 to VREF, with 1.2 V on its gate and its source near
0.5 V, was barely on. In 4 us it brought X2 only from 1.05 V to 0.7 V, so the first trial
started far from the balance, and three of 30 mismatch seeds kept the MSB wrongly and
missed the residual offset (0.29 mV worst).
Fix: a thin-oxide 0.5/0.5 um NMOS. X2 and VREF meet at the trip, so its off leakage does not
matter there. All 30 seeds then met the row (0.095 mV worst).

## Gain at the lower Schmitt threshold under half its peak
Cause: with 0.2 uA in the second stage, the 0.5/40 um NMOS neared its saturation voltage at
the Schmitt's lower threshold, so at slow and 125 C the gain at the trip was 0.43 of its
peak and the noise bench stopped on its own check.
Fix: 0.15 uA (M6 and M6R 1.5/10 um), which gives two thirds of the peak there. 0.1 uA gave
0.8, but raised the gain at slow and 0 C towards 1e7, where the trim bench's .dc sweeps
lost the trip.

## Whole-front-end run stopped at a comparator edge at slow
Cause: Q1's thermal node. The kit's npn13G2 carries a self-heating network (about 11 kK/W
and 0.4 pJ/K, a 5 ns time constant), and at 60 nW Q1 sits 0.75 mK above ambient. That node
holds far less charge than ngspice's 10 fC charge tolerance, and at a comparator edge the
time step collapsed to 2.5e-20 s in it: one corners-bench run at slow and 20 C stopped with
'timestep too small' at 501 us, naming Q1. The trim bench had already switched the same
network off on its own Q1 for the same reason. The earlier trial with chgtol = 1e-16 got
past the edge because it forces that node under truncation control, at 27 % more CPU and
with time stamps that repeat in the written record.
Fix: self-heating is off (selft=0) on Q1 and the eight Q2 units in the sense block. The
warming it models is under 1 mK and nearly equal at the four temperatures, so the two-point
fit takes it out. The same run now completes alone in 181 s, and the corners bench gives
0.114 C at slow with all four runs complete.

## Trim bench's comparator gain at slow read on an unsettled point
Cause: at slow the trim bench's gain sweep finds AOUT at 0.6 and 0.3 of VDDA at 3.84 and
3.88 uV, 40 uV below the trip of code 32 (45 uV), and divides by those 35 nV. A sweep of
the same code in 0.5 uV steps shows why: the point at +4 uV misses convergence, far from
the Schmitt's snap, and ngspice's transient fallback leaves AOUT at 0.087 V with CMP high
there, where the settled AOUT is 1.12 V. The next point is settled again. So the 9.9e6 of
the slow row is an artefact, and the gain window sat on that one unsettled point. The Schmitt's own thresholds at slow and 0 C are 0.354 V (0.311 of
VDDA) and 0.683 V, measured on a probe Schmitt whose output is held by a source while a
loop moves its input until that source carries no current. That traces the whole transfer
curve, the unstable middle branch included, with no snap, and ran without any fallback.
A loop from AOUT back to the input, with the target level swept down to the lower
threshold, gave a settled gain of 3.9e5 across the hysteresis at code 32.
Fix: the gain row is the Schmitt's hysteresis, measured on the probe, over the input span
between the trips with AOUT held at the upper and at the lower threshold (code 32). It reads
3.76e5 at slow, in line with the loop's 3.9e5.

Cause: with the default charge tolerance of 10 fC, the time step at a comparator edge with fF
nodes was left to chance, and one corners-bench run at slow and 20 C stopped with 'timestep
too small' at 501 us, naming Q1.
Fix: none in this revision. The same run completes alone with chgtol = 1e-16, but in a
whole sign-off run with that option the slow runs wrote time stamps that repeat within the
printed digits, and the duty-cycle extractor rejected them. The row stands in
signoff/pending with the figures of the other corners.

## Slope bench's C2 window opened on a kick at ss and 0 C with bcs passives
Cause: the slope bench holds t1 for a fixed 30 us. At ss, 1.14 V, 0 C with bcs passives and
bipolars, C1 is at its smallest (2.70 pF drawn) and the VC1 ramp at its fastest (36.8 mV/us),
so VC1 runs on to 1.07 V, 70 mV under VDDA, and IB3's PMOS output leaves saturation. When t2
starts, the source recovers and pushes a surge through C2 into Q2's node, which rises by
29 mV and lifts VC2 to 12 mV below VBE1 for about 0.1 us. The VC2 slope is timed from the
first rise through 15 mV below VBE1, so the window opened on that kick (35.1 us) and not on
the ramp (41 us). The bench printed slope_vc2_ratio 0.27 and c_ratio 29.7, while the ramp
itself rises at 0.97 of IB3/C2. In the front end t1 ends when the comparator trips with VC1
near VBE1. A run of the same bench with t1 ending at 19 us (VC1 at 0.72 V) left a 3.4 mV kick
on Q2's node and gave slope_vc2_ratio 0.994 and c_ratio 8.04.
Fix: the bench ends t1 at 1.05 C1 VBE1/IB3 plus 2 us, from its own operating point, which is
about where the comparator ends it. The rerun at this crossing gave c_ratio 8.04.

## Model bench lost its trim step at tt and 125 C
Cause: the model bench first took the trim step from benches/trim.sp, whose .dc sweep through
the Schmitt trigger at tt and 125 C failed at its first point, even through the transient
operating point.
Fix: the step and the trip at the locked code come from the core's own trim bench
(benches/core_trim.sp), which takes the trip where AOUT crosses half of VDDA with no Schmitt
trigger behind it. At the comparator_gain row's bound that point lies within 20 uV of the
Schmitt's lower threshold, and the model uses it only to split each phase's delay from the
trip point, so D is not moved by it.

## Model lost its pending edge in Icarus
Cause: two forks of one automatic task from the same always block shared the task's frame in
Icarus 13, so the falling and the rising edge of cmp both took the second call's delay and
level, and PWM stayed high.
Fix: one fork for each event, which lets cmp fall and then decide in one process.

## Model bench took the previous phase's edge
Cause: the comparator run replays the whole front end's phase lengths, and at fast and 0 C
its t2 edge came 1 ns after the bench's P edge, so the first rising CMP after the next t1
began was that late edge, and t1 read 1 ns. The model then never ended a phase.
Fix: edges in the first 0.3 us of a phase are skipped, and the bench stops with an error when
an edge is not after the ramp's crossing. A run with each bench phase 3 % longer instead
moved D at slow and 0 C by 0.1 pp, because C1 then charged further past VBE1 than in the
whole front end, so that was not kept.

## Model bench's comparator run found VBE1 below ground
Cause: the bench ramps follow VBE1 through controlled sources, so the operating point had a
second solution with VBE1 at -0.41 V and both ramps below ground, held by forward-biased
switch junctions. gmin stepping found it at tt and 100 C in the clean-clone run, CMP stayed
high all run and no edge was measured.
Fix: neither bench ramp goes below ground, as C1 and C2 never do, and a node set starts VBE1
at the value of the ramps run.

## Model bench stopped on an empty .param line
Cause: benches/model.py ended each block deck with a `.param` line, which was empty for the
core's trim bench. In one work-tree sign-off run ngspice stopped on that deck at tt and
100 C with "failed to parse .func in: .func", so the model row had no figure; reruns of the
same deck passed. The empty line is the one thing in that deck that ngspice cannot read as
written, so it is taken to be the cause; the intermittence itself was not explained.
Fix: one `.param` line for each value and none when there are no values.

## Bias stayed off after a power-up from 0 V
Cause: the cascode bias is self-biased. VBPC is pulled down only by MNS, whose gate is VBN,
and VBN is fed only through MC4, whose gate is VBPC, so the loop has a state with no current
in it. Every bench started from an operating point, which always finds the live state. With
VDDA ramped from 0 in 10 us and every node at 0 V (startup bench at slow), VBPC followed
VDDA, the bench's reference sink pulled IREF 0.9 V below ground, and VBE1 was still 0.65 V
short of its value at 90 us, past the first trial's pre-set at 73.5 us.
Fix: a start-up path in cells/bias.sch. MS1, a weak copy of the mirror on IREF, pulls node SX
up while IREF sits low. MS3, a thick-oxide NMOS on SX, then pulls VBPC down until VBN rises
and MS2, a copy of MNB, pulls SX back to ground. Once up, MS1 carries 2.4 to 3.6 nA and the
bias lines and IB1 to IB3 move by less than 30 uV and 0.01 %. A thin-oxide MS3 was tried
first and leaked 4.9 nA out of VBPC at fast and 125 C with SX near ground, which moved VBPC
by 15 mV, so it is thick oxide.

## Search started before VBE1 settled after a slow ramp
Cause: with VDDA and VDDD ramped from 0 V in 50 us and RST_N released at 5 us (`make
powerup`), the bias lines can only settle once VDDA stops rising, and at slow VBE1 was still
6.3 mV short when the first trial's pre-set came, 64 clocks after the release at 68.5 us.
The search locked 48 where a settled start locks 32, and D came out 0.79 pp high. Released at
20 us, the same power-up locks 32.
Fix: not made in this branch. The first trial must come about 83 us or later at slow
(VBE1 settles at 72.5 us), so either the settle count grows to at least 79 clocks or reset
is released only once the supply is up. VBD, the trim DAC's gate line, needs about 400 us
after a power-up at every corner and is being redesigned separately.

## Trim step grew with temperature and process
Cause: every DAC unit carried a fixed 1.1 nA from the reference, while the input pair's gm
in weak inversion falls as n kT/q rises, so the input-referred step was 0.14 mV at slow and
0.32 mV at fast, and one code 0.45 to 0.68 C of temperature.
Fix: the DAC's reference diode takes the difference current of a replica of the input pair
(same current density, half the tail) whose inputs sit 21 mV apart across a 206 kohm rppd
carrying 100 nA. That current is the replica's gm times 21 mV, so the step follows the
pair's gm. With a fixed resistor the step still rises by about a fifth from 0 to 125 C at one
process and resistor corner, for reasons not found, and the resistor's own spread (10 %)
comes on top; the slow and fast corners pair cold with high and hot with low resistance, so
there the two cancel.

## VBD took 400 us to settle after a power-up
Cause: the DAC's gate line carries about 10 pF of unit gates and was fed by a 9-unit diode on
10 nA (time constant about 50 us). During a power-up it rises with VDDA and then comes down
on that current alone.
Fix: a 136-unit diode on about 120 nA (time constant 8 to 12 us) and a settling wait of 96
clocks. A diode made of unit devices cannot settle faster than the units' own gate
capacitance over their gm, about 7 us here, whatever its size, so the wait had to grow too.

## ngspice stopped with a bus error in the middle of a run
Cause: the d_cosim library under build/logic was rebuilt (make logic) while a transient that
had loaded it was running.
Fix: rebuild the logic only when no simulation of that tree is running.

## Model fitted to the whole run's own edges
Cause: the model bench set the ramps' starting points and the delays from the comparator
run's edges, and that run replayed the whole front end's phase lengths. Any error in VBE1,
dVBE or C1 went into V1_0, V2_0, TD1 or TD2, and the model gave back the whole run's t1 and
t2 whatever its inputs were.
Fix: each parameter comes from a block run that measures it (README, Model), with the
bench's own phase lengths, and tests/test_model.py checks that a wrong C1, dVBE or VBE1
moves D by more than 0.05 pp.

## dVBE is not proportional to T
Cause: dVBE at DC, with IB1 through Q1 and IB3 through Q2, gives ln(RATIO) from 2.119 at 0 C
to 2.166 at 125 C (tt). One mean RATIO put dVBE 0.53 mV high at 0 C and 0.84 mV low at 125 C,
0.28 pp of D at 125 C.
Fix: ln(RATIO) drifts linearly with T (RATIO_TC), fitted through the four temperatures. Its
largest error is about 40 uV.

## VBE1 and VBE2 move while the ramps run
Cause: VBE1 is 0.8 mV above its DC value when the C1 ramp meets it at tt and 20 C, and under
0.1 mV above it on the slower C2 ramp. In t2 the load beside C2 (about 0.19 pF) takes 0.75 %
of IC2 to ground, so Q2 carries less and VBE2 sits 0.19 mV low. The DC figures alone put t1
24 ns short and t2 56 ns short.
Fix: the ramps run measures VBE1's rise at each crossing against VBE1 before the first phase
(DV1, DV2), and the model adds Q2's drop from the loads it already holds.

## Ramps run's first phases were not those of PWM mode
Cause: a t1 that starts on the done edge runs its ramp 40 ns longer than one that starts on
a P edge after a t2 (tt, 20 C). Starting the run in a t2 instead held C2 charged to VDDA at
DC, and shorting it kicked VC1 by 85 mV. A bench t1 0.7 us longer than the comparator's
moved the next C2 ramp's start by 0.13 mV, 31 ns of t2.
Fix: the ramps run has t1, t2 and t1 from the calibration state, and runs twice, the second
time with the phase lengths that the comparator gives on bench ramps.

## Ramps run stopped in Q1 early in t2
Cause: at tt and 125 C the model bench's second ramps run stopped with 'timestep too small'
in Q1, 0.9 us into t2, with a 20 ns step limit and with ngspice's own step alike.
Fix: the ramps run holds its step to 10 ns, as the slope bench does; it then completed at
every temperature of the three corners.

## Ramp leakage differed at fast and low supply
Cause: the slope bench at ff, 125 C and bcs gave a leakage difference of 0.142 % of IB3 at
1.14 V (0.687 % into VC1, 0.544 % into VC2), against 0.036 % at 1.26 V. An operating-point
copy of the slope bench with a 0 V source on every terminal of the devices on VC1, VC2, INP
and IB3 (extracted core, other blocks schematic, not kept in the project) found the
junctions matched: each ramp, with INP, carries 3.5 um of PMOS and 2.5 um of thin-oxide
NMOS junction width and one thick-oxide NMOS drain.
What moves with VDDA is in the mux. In t2 the NMOS half of VC2's transmission gate is on, and
its gate current flows into VC2, 78 pA at 1.14 V and 163 pA at 1.26 V. In t1 the VC1 switch
is a PMOS alone, so at the foot of the C1 ramp it is off and INP floats near 0.16 V, fed by
the off NMOS switches from VBE1 and VC2, which pass 127 pA into VC1 at 1.14 V and 98 pA at
1.26 V (means along the ramp). A copy of the VC2 NMOS on VC1 with the same bias (0.5/0.5 um,
gate on VDDA) added 283 pA at 1.14 V, because C1's ramp sits lower and the gate sees more
voltage, and the difference rose to 0.41 %.
Fix: none in the sense block. The row ramp_leakage_match_low_supply (fast, 1.14 V) now judges
it and stands in signoff/pending. The mend belongs in the mux, where VC1's and VC2's switches
differ.

## Three attempts on the low-supply leakage row
Each was run with the slope bench at the fast corner, at 1.26 V and at 1.14 V, on a scratch
copy of the built netlists (not kept in the project).
1. A copy of the mux's VC2 NMOS on VC1 (the note above): 0.41 % at 1.14 V.
2. VC1's switch made a transmission gate like VC2's, its NMOS (0.5/0.5 um) driven from an
   inverter on SEL1B inside the mux, schematic core: in t2 that NMOS is off with VC1 reset
   to ground, and at ff and 125 C its subthreshold current took 14 % of IB3 out of VC2
   (difference 16.8 % at both supplies). This is why VC1's switch is a PMOS alone.
3. A wider NMOS junction dummy on VC1 in the sense block (SD2 from 0.75 um to 2.25 and
   4.5 um), extracted core: the difference moved from 0.1424 to 0.1416 and 0.1404 % at
   1.14 V. NMOS junctions leak far too little at this corner to balance the ramps.
A thick-oxide VC2 NMOS in the mux (schematic core, a probe and not an attempt at the row)
removes its gate current: the difference then hardly moves with the supply (0.152 % at
1.26 V, 0.170 % at 1.14 V) and matches at the crossing (under 0.001 %), but VC1's ramp
still takes about 0.16 % of IB3 more along its lower part. So the row needs a leak on VC1
that falls as VC1 rises, or VC1's switch drawn so that INP does not float at the foot of
the ramp without a leaking NMOS; neither is built. The row stays in signoff/pending at its
best figure, 0.142 % (fast, 1.14 V, extracted core).

## Untrimmed offset read half an LSB off mid-scale
Cause: the offset bench read the untrimmed offset at code 32. The offset-binary DAC's
middle lies between codes 31 and 32, so the figure carried half a trim step (about 0.1 mV).
Fix: the bench reads the trips at codes 31 and 32 and reports their mean. The half-LSB cell
would put one code at mid-scale, but it is on only while done is low, when the mux holds
both inputs on VBE1, so the bench cannot sweep the input with it on.

## The trim reference's bipolar stopped transients
Cause: the first trim reference set the replica pair's common mode with an npn13G2 diode at
100 nA (QR). With ngspice's time-step control at trtol 7 it stopped a whole-front-end run at
slow with "timestep too small" in QR, and at trtol 1 it did so once in the model's ramps run.
Fix: a long NMOS diode (0.5/80 um) in its place. It follows VBE1 less closely, so the trim
step spreads a little more over the crossings (0.118 to 0.185 mV against 0.127 to 0.180 mV).

## One long rppd stalled .dc operating points
Cause: the trim reference's 206 kohm was one rppd 396 um long. At slow with mismatch seed 2
the offset bench's .dc sweeps found no operating point (gmin and source stepping failed), and
an ideal resistor of the same value converged.
Fix: four rppd pieces of 99 um in series.

## A looser time step stopped the bipolars
Cause: ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE device
such as the logic's d_cosim instance. Set back to 7 (`set xtrtol=7`), a whole-front-end run
took a fifth less CPU time with D within 0.0015 pp at tt, but at slow the typ bench stopped
with "timestep too small" in Q1 of the sense block.
Fix: trtol stays at ngspice's 1. Later, xtrtol=7 in the offset bench alone (its Q1 has no
sense block around it) gave the same codes and residuals at tt, slow and fast for a quarter
less CPU time, but mismatch seed 19 at tt stopped with "timestep too small" in Q1 at 188 us,
so it was not kept there either.

## Trials of 20 clocks rounded the wrong way at fast
Cause: with 20-clock trials (a 14 us decision window) the search at fast locked code 32, and
the residual offset was 0.129 mV where trials of 24 clocks lock 31 and leave 0.035 mV. At
fast, where the comparator's gain is lowest, half a step of overdrive does not carry the
output through the Schmitt's threshold in 14 us.
Fix: trials stay at 24 clocks. The settling wait went from 96 to 80 clocks instead, which the
startup bench allows (13.5 us of margin at fast against the 10 us row).

## The analog bench clock cost time points at every edge
Cause: the logic's clock came through an adc_bridge from an analog source, and the transient
took time points at every edge to find where the bridge's thresholds were crossed, whatever
the edge's shape (tanh edges 4 and 10 times slower saved nothing). In the offset bench, 332
us of calibration took 3913 accepted and 573 rejected time points with steps of at most
200 ns, about 85 ns apart on average.
Fix: a digital bench clock (top/bench_clock.spice) into a digital clock pin of the front end
and of the logic; the offset bench took a quarter less CPU time, with the same codes and
trips at every corner and over the 30 seeds.

## The digital clock kept ticking after done
Cause: the first digital bench clock ran its oscillator on and only gated the output once
done was up. Each oscillator edge is an event, and the transient took a time point at each
of them through PWM too; the ripple run at slow then stopped with 'timestep too small' in
Q1 at 463 us.
Fix: DONE drives the oscillator's control input and drops it to 1 Hz, so that no edge falls
within a run after done; the ripple run at slow completes (0.299 C).

## The slope bench at 50 ns stopped at one crossing
Cause: with steps of at most 50 ns (for CPU time) the slope bench ran at tt, slow and fast
but stopped at sf_27 with 'timestep too small' in Q1, 25 us into the run.
Fix: 20 ns, which ran at every corner and crossing with the figures of 10 ns and the CPU
time of 50 ns (the bench's operating points take most of it).

## The offset bench's DC sweep found no operating point at slow with mismatch
Cause: at slow, three of ten mismatch seeds calibrated, but the operating point of the
first DC sweep after the transient (logic overridden, Schmitt probe on) failed through gmin
stepping, source stepping and the transient operating point, with rppd's vmax warnings on
the trim reference's resistors. The same three failed on the analog bench clock. The
sign-off runs its seeds at tt, where all 30 complete.
Fix: none yet (doc/crossings.md).

## The bench reference sank 107 nA
Cause: every bench put 100 Mohm from IREF to ground beside its 100 nA sink. The pin sits near
0.71 V, so the resistor drew 7 nA more and the mirror ran at 107 nA, while the datasheet gives
100 nA. The trim step follows IREF, so at 100 nA the reach at 0 C came to 3.44 to 3.81 mV at
typical and fast transistors, which no sign-off corner ran.
Fix: the benches sink exactly 100 nA beside their 1 pF, and the row trim_range_cold holds the
reach at 0 C at typical and fast transistors, at 1.14 and 1.26 V.

## The trim step rose with temperature
Cause: the trim reference's replica was not biased as the input pair. Its tail was a 2.75 um
device beside the amplifier's 5.5 um one and carried 0.38 of the amplifier tail's current at
0 C but 0.44 at 125 C (the narrow device's threshold shift counts for more in weak inversion
when cold). Its drains sat 90 to 130 mV apart, on VBD and on a small mirror diode, so the
pair's channel-length modulation added 2.5 mV cold and 5.5 mV hot to its 21 mV input. Its
common mode came from one long diode that rose with temperature while VBE1 falls. At
typical the step rose by 31 % from 0 to 125 C.
Fix: the replica's tail is a copy of the amplifier's 5.5/10 um tail, each side is a copy of
one side of the pair (20/2 um in four fingers), the mirror diode is 20/20 um so that NB sits
within 40 mV of VBD, and two stacked weak-inversion diodes set the common mode. The replica
now carries the whole tail current, so the DAC's diode holds 272 units, and the rppd is
4 x 105 um. The step rises by 7 % from 0 to 125 C at typical, and over the crossings it spans
0.130 to 0.175 mV (reach 4.10 to 5.51 mV). What is left is mostly the rppd's own spread of
10 % at bcs and wcs. Tried first and dropped: two 5.5/20 um tail units in the amplifier and one
in the replica (the current of an L of 20 um against 10 um moved by a quarter at ss and
starved the folding branch), cascodes on the replica's drains with their gates on VBD (no
better, and 15 mV of headroom at ss and 0 C with a bipolar diode at the common mode).

## The offset bench stopped at one seed with 400 ns steps
Cause: after the trim reference changed, mismatch seed 28 at tt stopped with 'timestep too
small' (named in the bench's Q1) 261 us into calibration, where AOUT crept through the
Schmitt's upper threshold near the end of a trial. Any small change to the time-step control
passed that seed. chgtol=1e-16 moved the stop to seed 19, and self-heating on in the bench's
Q1 stopped four seeds.
Fix: steps of at most 200 ns, with which all 30 seeds ran (25.9 CPU minutes for the 31 runs,
against 28.7 at 400 ns with chgtol=1e-16, the same loaded machine).

## Runs without the logic stopped where the Schmitt trigger snaps
Cause: after the trim reference changed, the slope bench with C2 a unit short (the fault
c2_unit_missing_ratio) stopped at tt with 'timestep too small' 41 us into its run, and the
model bench's ramps run at tt and 20 C stopped so at 26 us, each where the Schmitt trigger
snapped. Both decks have no XSPICE device, so they ran at ngspice's default trtol of 7, while
every run with the logic runs at 1. Both cases ran at trtol 1, and over 45 slope runs at tt
between 20 and 37 C and 1.19 to 1.21 V one stopped at 7 and none at 1.
Fix: trtol=1 in the options of every configuration. The slope bench then runs at steps of
50 ns with the figures of 20 ns, which it needed at 7.

## Gmin stepping alone found the bias in another state
Cause: to save CPU time, the trim, slope and offset benches skipped the direct Newton start
of each operating point (ngspice's noopiter), which took a sixth off the trim and slope runs
with the same figures at tt. At sf_27 the trim bench's gmin stepping then failed for code 32,
source stepping found the bias in another state, and the trip came out at -5.5 mV, so the
next sweep found no crossing.
Fix: the direct Newton start again in every bench.

## Supply ripple reached the mirror through the reference's capacitance
Cause: the IREF pin was the PMOS mirror's gate line, and the reference's 1 pF held it to
ground at 100 kHz, so IB1 to IB3 carried VDDA's ripple. At slow the PWM period at 100 nA lies
within 0.5 % of four ripple periods, so the error beats over tens of periods: the ripple bench
gave 2.61, 2.01, 1.74 and 2.19 C for the ripple starting at 0, 90, 180 and 270 degrees
(stretch limit 0.3 C).
Attempts, each run with the ripple_phases bench at slow:
1. A common-gate NMOS (MRX) between the pin and a new internal gate line VBP, its gate on the
   amplifier's bias line, the start-up sensing that line: 0.17, 0.62, 0.13 and 0.62 C.
2. As 1, with 1 pF from VBP and from VBPC to VDDA and a stronger start-up: 0.51 C worst.
3. MRX's gate on VBE1, which Q1 and the sense block's 6 pF hold still, the start-up sensing
   VBE1 and pulling VBP down through a thick-oxide switch, 4 pF on VBP and 1 pF on VBPC:
   0.45, 0.33, 0.46 and 0.24 C.
With attempt 3, a run with only the amplifier on a quiet supply moved D by 3.3 C and one with
only the bias quiet by 1.75 C, while the sense block and drivers on a quiet supply changed
nothing. The rest came through the start-up sense of attempt 3, a thin-oxide PMOS whose gate
sat on VBE1 with its channel at VDDA (next note but one): with a thick-oxide sense the same
bench gave 0.22, 0.07, 0.21 and 0.08 C, and the row is met at slow. In the clean-clone CI
run of 2c324d2 the listed misses did not worsen: the per-period noise went from 0.169 to
0.162 C rms, and the ramp leakage match at fast and 1.14 V stayed at 0.152 % of IB3.

## The corners bench stopped at slow where the Schmitt trigger snapped
Cause: with the new bias lines, the corners bench at slow stopped with 'timestep too small'
366 us into one run, in the Schmitt trigger's snap, with 6 fF on its feedback nodes NX and
PX. Three other single runs stopped the same way.
Fix: 24 fF (4 by 4 um MIM) on NX and PX, which slows the snap to about 10 ns; all four runs
then completed, and so did the corners bench at every corner.

## The start-up sense leaked into VBE1
Cause: with the start-up sensing VBE1, its long thin-oxide PMOS (0.15/120 um) hung 18 um2 of
gate on that node. At fast and 125 C its gate current raised VBE1 by 124 uV against the same
circuit with the sense held off (schematic operating points), about 0.4 nA into Q1 alone.
That gate, with its channel at VDDA, also coupled VDDA's ripple into VBE1.
Fix: a thick-oxide PMOS of 0.3/40 um. The operating points then differ from those with the
sense held off by at most 5 uV on every bias line, and the sense passes 0.2 nA (tt) to 11 nA
(ff, 1.26 V, 125 C) once up. The ripple_phases bench at slow went from 0.46 to 0.22 C.

## A dummy's diffusion in the input-pair rows lay over 20 um from a substrate tie
Cause: the NMOS rows are drawn right-justified against the ring, and the input-pair rows N2
and N3 are 19.7 um wide in a ring 84.6 um wide. The outer diffusion of the left-hand dummy in
N2 lay 20.43 um from the ring, the nearest substrate tie, against the kit's 20 um (LU.b).
The kit deck that signoff runs judges each diffusion shape whole, and this shape reaches a
tie at its other end, so signoff passed it.
Fix: a VSSA substrate tie at the left end of N2 and of N3; the worst distance is 16.40 um.
benches/latchup.py measures each part of N+ diffusion, and `make test` runs it on the core.
