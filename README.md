# lortherm-pwm

lortherm-pwm is the temperature-to-duty-cycle front end of a passive HF RFID temperature tag
for unattended substations, on IHP SG13G2. It runs from a regulated VDDA of 1.14 to 1.26 V
over 0 to 125 C and turns temperature into a PWM whose duty cycle D = t2/(t1+t2) rises by
about 0.15 percentage point per C. A delayed-phase generator makes the two phases, and a
comparator trims its own offset with a successive-approximation search at every power-up.

```
            IREF
             |
   +------ bias ------+---------------+-------------------+
   | IB1   IB2   IB3  | VBP VBPC      | VBN               | VBD
   v       v     v    v               v                   v
 +-----------------------+   VC1 +-------+  INP  +--------------+ AOUT +---------+ CMP
 | sense: Q1, Q2 (1:8)   |------>|  mux  |------>| amp: folded  |----->| schmitt |----+
 | C1, C2 = 8.5 C1, S1,S2|  VC2  |       |  INN  | cascode + CS |      +---------+    |
 | IB2, IB3 steering     |------>|       |------>|   FA    FB   |                     |
 +-----------------------+ VBE1  +-------+       +---^------^---+                     |
        ^  PH1/PH2, RST1            ^ SEL        |  trimdac     |                     |
        |                           |            +--------------+                     |
        |                           |                   ^ T0..T5, HALF                 |
 +--------------------------- drivers (VDDA) ----------------------------------------+ |
 |  break-before-make phases, one-hot selects, trim bits, pre-set                     | |
 +------------------------------------------------------------------------------------+ |
        ^ P, DONE, PRE, TRIM[5:0]                                                       |
 +-----------------------------------------+                                          |
 | logic (VDDD): sar_cal on CLK, phase_seq  |<-----------------------------------------+
 +-----------------------------------------+
```

## Results

The figures below come from the clean-clone CI run of 4fc1c2b (`bash .ci/run`, which runs
`signoff run` on signoff/lortherm-pwm.toml and signoff/core.toml; its build folder
build/signoff/). The core (mux, amp, trimdac) is simulated from its extraction (capacitance
only); bias, sense, schmitt and drivers are schematics with estimated wire loads. Corners: tt
(1.2 V, 27 C), slow (ss, 1.14 V, 0 C, wcs passives and bipolars), fast (ff, 1.26 V, 125 C,
bcs). Every bench sinks exactly 100 nA from IREF with an ideal sink, beside 1 pF to ground.
doc/datasheet.md holds the same rows with minimum, typical and maximum, and the plots.

| row | limit | result | from | run and corner |
|---|---|---|---|---|
| periods after done | at least 8 | 12 (tt), 11 (slow), 13 (fast) | extracted core, schematic rest | typ bench, all corners |
| mean D | 35 to 75 % | 46.21 % (tt), 42.06 % (slow), 60.10 % (fast) | extracted core, schematic rest | typ bench |
| start-up margin from 0 V | at least 10 us | 26.4 (tt), 21.3 (slow), 19.5 us (fast) | extracted core, schematic rest | startup bench (ideal IREF sink) |
| calibration cycles | at most 400 | 321 at every corner | extracted core, schematic rest | typ bench, all corners |
| trim reach, smaller side | at least 4 mV | 4.66 (tt), 5.01 (slow), 4.52 mV (fast) | extracted core, schematic rest | trim bench |
| trim reach at 0 C (project row) | at least 4 mV | 4.57 and 4.56 (tt), 4.12 and 4.10 mV (fast), at 1.14 and 1.26 V | extracted core, schematic rest | trim bench, tt and fast at 0 C |
| trim step (project row) | at most 0.18 mV | 0.148 (tt), 0.159 (slow), 0.143 mV (fast) | extracted core, schematic rest | trim bench |
| comparator DC gain across the Schmitt window (project row) | at least 15000 | 2.43e5 (tt), 3.84e5 (slow), 6.16e4 (fast) | extracted core, schematic rest | trim bench |
| residual offset | at most 0.2 mV | 0.052 (tt), 0.055 (slow), 0.029 mV (fast) | extracted core, schematic rest | offset bench, all corners |
| residual offset, 30 seeds | at most 0.2 mV | 0.095 mV worst | extracted core, schematic rest | offset bench, tt |
| offset before trim, at mid-scale | reported | -0.025 (tt), -0.025 (slow), +0.048 mV (fast) | extracted core, schematic rest | offset bench |
| offset before trim, 30 seeds | reported | -2.31 to +2.20 mV (mean minus and plus 3 sigma) | extracted core, schematic rest | offset bench, tt |
| two-point residual at typical | at most 1.0 C | 0.1785 C | extracted core, schematic rest | corners bench, tt |
| two-point residual, every corner | at most 1.5 C | 0.1785 (tt), 0.139 (slow), 0.019 C (fast) | extracted core, schematic rest | corners bench |
| temperature noise, estimate | at most 0.25 C rms | 0.162 C rms | extracted core, schematic rest | noise bench, slow at 125 C |
| temperature noise, stretch | at most 0.15 C rms | 0.162 C rms, missed | extracted core, schematic rest | noise bench, slow at 125 C |
| supply current with logic | at most 5 uA | 3.75 uA | extracted core, schematic rest, logic on standard-cell transistors | supply bench, tt |
| D shift under 20 mV ripple, stretch | at most 0.3 C | 0.022 (tt), 0.221 (slow), 0.003 C (fast) | extracted core, schematic rest | ripple bench |
| D shift under 20 mV ripple starting at 0, 90, 180 and 270 degrees, stretch (project row) | at most 0.3 C | 0.221, 0.071, 0.210 and 0.082 C, worst 0.221 C | extracted core, schematic rest | ripple_phases bench, slow |
| ramp leakage difference (project row) | at most 0.1 % of IB3 | 0.0061 (tt), 0.0082 (slow), 0.036 % (fast) | extracted core, schematic rest | slope bench |
| ramp leakage difference at 1.14 V (project row) | at most 0.1 % of IB3 | 0.152 % (fast), missed, pending | extracted core, schematic rest | slope bench, fast with VDDA at 1.14 V |
| effective C2/C1 (project row) | 7.8 to 8.7 | 8.20 (tt), 8.12 (slow), 8.03 (fast) | extracted core, schematic rest | slope bench |
| model agreement | at most 0.05 pp | 0.0181 (tt), 0.0223 (slow), 0.0226 pp (fast) | model from block runs against the transistors | model bench |
| model at 60 C, interpolated (project row) | at most 0.05 pp | 0.0065 (tt), 0.0080 (slow), 0.0062 pp (fast) | model from block runs against the transistors | model bench |
| model at the corner's temperature (project row) | at most 0.05 pp | 0.0035 pp | model from block runs against the transistors | model_corner bench, tt |
| trim reach on the core alone | at least 4 mV | 4.66 (tt), 5.01 (slow), 4.52 mV (fast) | extracted core | core_trim bench, signoff/core.toml |
| core DRC, LVS | zero errors, match | 0 errors, match; 20022 um2, 1338 fF of wiring | drawn core | signoff/core.toml |
| core latch-up distance, each part of N+ diffusion outside NWell (project check) | at most 20 um to a substrate tie | 16.40 um | drawn core | `make latchup` |
| logic bench, reset test | 0 failures, 0 unknown outputs | 0 and 0 | RTL in the model | logic bench |
| logic flow: routing, DRC and antenna violations | 0 | 0 (15 die-level density markers not counted) | routed logic | flow bench |
| logic flow: setup slack, 5 % derate | at least 0 ns | 19.40 ns (the 20 ns bound on a crossing) | routed logic | flow bench |
| logic flow: hold slack, 5 % derate | at least 0 ns | 0.0996 ns | routed logic | flow bench |

Outside CI, doc/crossings.md records the short benches at the crossings of the ranges, the
mismatch seeds at fast and slow and the power-up runs. Over the crossings the trim step runs
from 0.131 to 0.175 mV and the reach from 4.12 to 5.51 mV (runs of 9556092, the same on
4fc1c2b). Every crossing run and all ten mismatch seeds at fast and at slow completed; the
one crossing miss is the ramp leakage match at ff, 1.14 V and 125 C, held as a pending row.

One stretch row is missed, and every sign-off run prints it: the noise meets 0.25 C rms but
not 0.15 C rms. The ripple rows hold. The ripple bench runs the whole front end for 800 us
with 20 mV at 100 kHz on VDDA and for 450 us without; its row ripple_phases repeats the
ripple run at slow with the ripple starting at 0, 90, 180 and 270 degrees, since there the PWM
period at 100 nA lies within 0.5 % of four ripple periods and the error beats over tens of
periods. The mirror's gate line VBP is decoupled to VDDA inside the bias cell and sits behind
a common-gate NMOS, so the reference's capacitance on the IREF pin carries no ripple into it.
A stretch row gates nothing, so it is not on the pending list.

At slow, one of the corners bench's four whole-front-end runs (20 C) used to stop with
'timestep too small' at a comparator edge, in Q1's self-heating node. Self-heating is now
off on the sense block's bipolars (Q1 warms by under 1 mK at 60 nW), and all runs complete
at every corner. `LORTHERM_JOBS=2 make corners` runs two of the corners bench's four
simulations at a time on a shared machine.

The supply figure is the whole front end's VDDA current during calibration plus the
logic's VDDD current, measured with the logic alone on the kit's standard-cell transistor
netlists at reltol 1e-5 over 4 clock cycles after reset. In PWM mode only the clock gate
sees the clock, so calibration bounds the logic's current.

C2's unit count was chosen with the corners bench at tt, with the benches' reference then at
107 nA. On the schematic core with the first comparator, 9, 9.5, 10 and 11 units gave
residuals of 0.155, 0.058, 0.243 and 0.580 C. On the extracted core with the repaired
comparator, 8.5, 9 and 9.5 units gave 0.083, 0.223 and 0.364 C, so C2 has 8.5 units. The
model bench finds an effective C2/C1 of 8.0 to 8.1 (table below), which takes in the
comparator's input load on C1.

![D, two-point residual and the offset codes](doc/datasheet_duty.png)

The plot is written by doc/datasheet.py from the corners bench of the run above and the
model's 5 C sweeps.

The CPU time section gives the wall and CPU time of clean-clone CI runs of the same commit.

## How it works

Three equal currents IB1, IB2 and IB3 (100 nA) come from a low-voltage PMOS cascode mirror.
IB1 biases Q1 (one npn13G2 emitter) at VBE1, and IB2 biases Q2 (eight emitters) at VBE2.
IB3 charges C1 (3 pF) from ground up to VBE1 in t1, then C2 (25.5 pF) in t2. The bottom plate
of C2 sits on Q2's node, so C2 ramps from VBE2 to VBE1, and Q2 carries IB2 in t1 and IB3
through C2 in t2, exactly one IB in both phases. C2 resets by shorting its plates. So t1
follows VBE1 and t2 follows delta-VBE, and with m = C2/C1 = 8.5

    D = m dVBE / (VBE1 + m dVBE)

which is close to proportional to absolute temperature. IB3 drops out of D, since it
charges both capacitors. m sets how much the curvature of VBE1 bends D. It was chosen by
sweeping C2's unit count with the whole front end at tt (see Results). It comes out below
the first estimate of 11 because the two crossing delays and the load of the comparator's
input on C1 (about 3.5 % of it at tt) both move the best ratio.

At reset the logic holds DONE low: S1 and S2 are closed and both comparator inputs sit on
VBE1. sar_cal waits 80 clocks of the 1 MHz bench clock, then tries each trim bit from the
MSB down in trials of 24 clocks, with PRE asserted for the first 4. Bits 5 to 2 take one
trial each, and bits 1 and 0 take three each and keep the majority. PRE holds X2, the second
stage's input, at VREF, the level where a replica of the second stage balances, and pulls
the Schmitt trigger's output low. AOUT then starts inside the hysteresis band with CMP low,
and the trial ends in CMP rising exactly when AOUT falls through the lower threshold, the
same edge that ends t1 and t2 in PWM mode. A half-LSB cell is on during the search, so that
it rounds instead of truncating. DONE rises at cycle 321, the code is held, and phase_seq
then toggles P on every rising comparator edge.

The trim step must stay within a narrow band at every crossing of the ranges: at least
0.127 mV, so that 31.5 steps reach 4 mV, and at most 0.18 mV (the project's row trim_lsb),
because the front end calibrates at every power-up and one step is about a third of a degree.
The pair's gm falls as n kT/q rises, so a DAC unit of fixed current would give a step twice
as large hot and fast as cold and slow. The DAC's reference diode therefore carries the
difference current of a replica of one side of the input pair whose inputs sit 21 mV apart,
the drop of 100 nA across four 105 um pieces of rppd. That current is the replica's gm times
21 mV. One code steers one more unit from FB to FA, so the step is twice 21 mV over the 272
units of the diode, about 0.15 mV, as long as the replica's gm equals the pair's. The replica
only tracks the pair if it is biased as the pair is. Its tail is a copy of
the amplifier's 5.5/10 um tail device, and each side is a copy of one side of the pair (20/2
um in four fingers), so both run at the same current density. A 20/20 um mirror diode holds
the replica's second drain within about 40 mV of VBD, so that channel-length modulation adds
no offset that grows with temperature. Two stacked NMOS diodes in weak inversion set its
common mode, which then falls with temperature as VBE1 does. The step still follows the
sheet resistance of the rppd (10 % either way at bcs and wcs) and the reference current.
The diode holds four times the DAC's 68 units at their own current density, which sets how
fast VBD settles after a power-up (startup bench).

The noise of one trial decides a bit when a part's offset sits near a rounding boundary, so
such a part can lock either of two codes at each power-up. The majority of three trials on
the last two bits takes out the trial noise faster than the votes (about 12 uV rms), but not
the amplifier's flicker noise below them (about 18 uV rms at slow and 125 C), which is common
to the three. The noise bench prints both parts and the datasheet gives the estimate.

The cascode bias in the bias cell is self-biased: VBPC is pulled down by an NMOS on VBN, and
VBN is fed through a cascode on VBPC, so the loop could rest with no current in it after a
power-up. A small start-up path (MS1 to MS4) senses VBE1, which only a running mirror lifts,
and pulls VBPC and the mirror's gate line VBP down while VBN is still low; it turns itself
off once VBN is up. After that it draws 0.2 nA (tt) to 11 nA (ff, 1.26 V, 125 C) and moves
the bias lines by at most 5 uV (schematic operating points against the sense held off, at
tt, slow, fast and ss at 1.14 V and 125 C). The startup bench powers the whole front end up
from 0 V and checks that VBE1 and the bias gate lines have settled before the first trial.
The benches' reference is an ideal sink, which at power-up pulls the IREF pin below VSSA
until VBE1 rises; that turns MRX on and starts the mirror ahead of the start-up path. With a
sink that cannot pull the pin below VSSA, the start-up path alone lifts VBE1, and the
start-up margin at slow misses 10 us (8.1 us with a mirror of two 2/10 um NMOS as the sink,
in a power-up reported at the design review that no bench of the project runs).

## Blocks

| cell | what it holds |
|---|---|
| bias | PMOS cascode mirror from IREF through a common-gate NMOS (MRX, its gate on VBE1), so that the gate line VBP, decoupled to VDDA, is not the pin; IB1 to IB3, VBPC and VBN with their start-up path, and the trim DAC's reference: a replica of one side of the input pair on a copy of the amplifier's tail, its 21 mV across rppd and the 272-unit diode on VBD |
| sense | Q1, Q2, C1, C2 (8.5 units), equal 6 pF decoupling on VBE1 and Q2's node, S1 (thick oxide) and its always-off copy on VC2, S2, steering of IB2 and IB3, junction dummies of S2 and the mux's VC2 NMOS on VC1 |
| core | the drawn cell (layout/core.tcl): mux, amp and trimdac below |
| mux | PMOS switches from VC1, VC2 or VBE1 to INP, and an always-on copy from VBE1 to INN |
| amp | NMOS-input folded cascode with a classic cascode NMOS mirror, common-source second stage, pre-set of X2 to a replica level |
| trimdac | 6-bit offset-binary PMOS current DAC (units of about 0.85 nA at tt, 24 um2 each) into FA and FB, and the half-LSB cell |
| schmitt | CMOS Schmitt trigger, AOUT to CMP, with CMP cleared during each pre-set |
| drivers | break-before-make phases PH1 and PH2, S1 control, one-hot mux selects, trim bits and complements, HALF, PRE |
| logic | rtl/: sar_cal, phase_seq and the clock gate, run in ngspice through d_cosim with Verilator |

Leaf cells are xschem schematics in cells/ with the reason for each size beside the
device, and cells/core.sch holds the three drawn ones. The top level is hand-written SPICE
in top/. `make` netlists the cells into build/cells/, draws the core with Magic into
build/layout/, builds the Verilator library and synthesises the logic to sg13g2 standard
cells for the supply bench.

The core is one Magic Tcl script on the kit's device generators. The input pair is split
into four fingers a side in two rows, ABBA over BAAB, with dummies at the row ends. The 64
DAC units stand in one row with two dummies at each end, the binary groups interleaved
about the centre so that a linear gradient cancels. FA and FB, and INP and INN, run on
lanes and spines of equal length with a bias line between them, and the NMOS and PMOS sit
in their own guard rings; the input-pair rows start with a substrate tie, which keeps each
part of the NMOS diffusion within the kit's 20 um of a tie. signoff/core.toml judges the
cell alone: DRC in the kit's KLayout deck, LVS, capacitance extraction and a trim-reach row
on a core-only bench.

The kit deck's latch-up rule LU.b flags an N+ diffusion shape only when no part of it comes
within 20 um of a substrate tie, so signoff passes a shape with one end near a tie and the
other beyond. `make latchup` (benches/latchup.py, run by `make test`) stands in for the rule
as written: it measures each part of the core's N+ diffusion outside NWell and fails on any
part beyond 20 um. tests/test_latchup.py runs it on drawn cases and on the core drawn with
tests/faults/core_nmos_ties_missing.patch, which it must fail.

![the drawn core](doc/core_layout.png)

## CPU time

One sign-off run of both configurations must stay under 100 CPU minutes (user plus system),
so that CI fits its 120 minutes on a machine with 2 cores. Each run below is `bash .ci/run` on
a fresh clone (../shared beside it, empty HOME, CI=true) under `/usr/bin/time -v`, on this
8-core machine with nothing else running; the figures include `make all` and the package
checks, so `make test` alone took less.

| commit | CPU minutes | wall time | verdicts | note |
|---|---|---|---|---|
| c38a8b2 | 104.2 | 15:47 | PASS, OPEN | slope bench at 20 ns; the Python loop below took 2.7 s before |
| a3d4570 | 90.0 | 13:56 | PASS, OPEN | the Python loop took 2.0 s after |
| 2c324d2 | 92.4 | 13:47 | PASS, OPEN | with the ripple_phases bench; the Python loop took 2.2 s after |
| 29c2a0c | 105.0 | 15:57 | PASS, OPEN | the same benches and circuits as 2c324d2; the Python loop took 3.2 and 3.7 s after |
| 2db07b2 | 105.0 | 15:44 | PASS, OPEN | the same again, without CI=true; the Python loop took 2.25 s after |
| 5604962 | 121.1 | 18:12 | PASS, OPEN | the same circuits and benches, documents only; run in a later session on a fresh machine, where the Python loop took 3.58 s after |
| 08fb245 | 101.1 | 15:14 | PASS, OPEN | documents only since 5604962; the same machine, without CI=true; the Python loop took 2.48 s after |
| 4fc1c2b | 126.1 | 19:12 | PASS, OPEN | substrate ties in the core's input-pair rows and `make latchup`; run in a later session on a fresh machine, without CI=true; the Python loop took 3.52 s after |
| fd6a430 | 125.9 | 19:39 | PASS, OPEN | comments and documents only since 4fc1c2b; the same machine, without CI=true, nothing else running; the Python loop took 2.54 s after |
| 310fefb | 113.3 | 18:12 | PASS, OPEN | the latch-up check and its test simplified, same results; the same machine, without CI=true, nothing else running; the Python loop took 3.90 s after |

The runs of 2c324d2 to 08fb245 are of the same circuits and benches (the later four commits
change only comments and documents): 92.4, 105.0, 105.0, 121.1 and 101.1 CPU minutes. 4fc1c2b
adds two substrate ties to the drawn core and the latch-up check, which takes about a second,
fd6a430 changes only comments and documents, and 310fefb simplifies the latch-up check with
the same results; their runs took 126.1, 125.9 and 113.3 CPU minutes, and doc/datasheet.py
writes the same datasheet and plots from each of their builds. Every run ended with SIGNOFF
PASS for the core and SIGNOFF OPEN for the front end, whose one open row is on
signoff/pending. Eight of the nine runs from 2c324d2 on are over the 100-minute bar, so this
revision misses it. The Python loop took 2.25 s right after the 2db07b2 run, about what it
took after the 92.4-minute one, so a slow spell does not account for the 105-minute runs.
Right after the 121.1, 101.1, 126.1, 125.9 and 113.3-minute runs it took 3.58, 2.48, 3.52,
2.54 and 3.90 s, so the loop's time does not account for the spread either. The ripple_phases
bench added six whole-front-end runs. On 2 cores, 126 CPU minutes come to about 63 minutes a
core, an estimate not measured there, within CI's 120.

Whole-front-end runs cost about 0.1 s of one core for each microsecond simulated. Nine tenths
of it is the evaluation of the devices, and most time points fall on the edges: a comparator
crossing with its phase change takes about 350 steps of a few ns. So the cuts shorten what
is simulated and the time points that each microsecond needs:

- The bench clock is a digital source (top/bench_clock.spice) into a digital clock pin of the
  front end (lortherm_pwm_dclk) and of the logic (lortherm_logic_dclk); lortherm_pwm bridges
  its analog CLK pin to the same. On the analog clock the transient took time points at each
  edge to find where the bridge's thresholds were crossed: the offset bench took a quarter
  less CPU time on the digital clock, the corners bench an eighth less, with the same codes
  and trips and D within 0.001 pp. The clock stops once done is up.
- The typ bench steps at most 200 ns (D within 0.002 pp of 100 ns at tt, slow and fast) and
  runs 800 us, nine or more periods after done at the slowest crossing. Runs that only give
  D (the corners bench, the ripple bench's clean run and other temperature, the noise
  bench's cooler run) are 450 us with two periods; D moves by about 0.001 pp from one period
  to the next. The ripple bench keeps steps of 100 ns, since at 200 ns its figure moved by
  0.02 C at slow.
- The model bench's whole runs use a 2 MHz bench clock and stop at 300 us. PWM runs on CMP
  alone, so the clock only sets how long the search takes and, at the margin, which code it
  locks, and the model is held at the code that the transistors locked.
- The offset bench steps at most 200 ns (at 400 ns one of the 30 seeds stopped) and finds
  each trip in 1 mV, 20 uV and 0.4 uV steps. The slope bench steps at most 50 ns, at trtol 1
  (figures within 0.0001 % of IB3 of 20 ns), and the model's ramps run 50 ns. The trim bench
  finds each trip in 250 uV, 5 uV and 0.1 uV steps, and both benches trace the Schmitt's
  thresholds in 5 mV steps. Every DC sweep starts from an operating point of its own, which
  costs more than its points, so a finer sweep in place of one more step saves nothing. The
  supply bench releases the logic's reset at 1 us and averages its current over 4 clock
  cycles instead of 7.
- Tried and not kept: softer analog clock edges (nothing saved); xtrtol=7 in the offset bench,
  which stopped a mismatch seed with 'timestep too small' in Q1; the KLU solver (6 % off a
  typ run); gear order 3 or 4 (2 %); operating points straight from gmin stepping (a sixth
  off the trim and slope runs, but at sf_27 it found the bias in another state,
  doc/failures.md).

Where the time goes: a `make test` run on a clone of 8547fe3, with each ngspice run timed by a
wrapper on the PATH (not kept in the project), in a slow spell of this machine. That run took
112.6 CPU minutes, 109.5 of them in ngspice; since then the slope bench has moved to 50 ns
steps, and the ripple_phases bench (six whole-front-end runs at slow) has come in.

| bench | ngspice runs | CPU min |
|---|---|---|
| offset: 3 corners and 30 seeds at tt | 33 | 30.4 |
| model: block runs at four temperatures and five whole runs, 3 corners | 75 | 21.0 |
| ripple | 9 | 9.5 |
| corners | 12 | 8.0 |
| trim: 3 corners and 4 runs at 0 C | 7 | 7.3 |
| slope | 4 | 4.4 |
| typ | 3 | 4.4 |
| supply | 2 | 4.2 |
| noise | 8 | 2.6 |
| startup | 6 | 2.1 |
| model_corner | 6 | 1.7 |
| faults: c2_unit_missing_ratio, dac_reference_double, sar_keep_sense_offset, c2_unit_missing_model | 15 | 11.9 |
| signoff/core.toml: core_trim | 3 | 1.4 |

The model bench makes its own whole runs at 0, 20, 100 and 125 C although the corners bench
runs the front end at the same temperatures, because benches share no results.

`make test-time` runs `make test` under `/usr/bin/time -v` and prints the CPU time of every
process that it waited for, user plus system. For CI's figure it runs in a fresh clone with
../shared beside it, as CI does:

    git clone PROJECT lortherm-pwm && cd lortherm-pwm && make test-time

## Model

model/lortherm_pwm_model.sv is a real-number model of the front end around the same RTL.
Its analog part computes each phase from the ramp and comparator equations

    VBE1(T) = VG0 (1 - T/TR) + VBE1_R T/TR - ETA (kT/q) ln(T/TR)
    dVBE(T) = (kT/q) (ln(RATIO) + RATIO_TC (T - TR))
    t1 = (VBE1 + DV1 + VTH(code) - V1_0) (C1 + CL1) / IC1 + TD1
    t2 = (dVBE + (kT/q) ln(1 + CL2/(M C1)) + DV2 + VTH(code) - V2_0) (M C1 + CL2) / IC2 + TD2
    VTH(code) = VOS + (code - 31.5) STEP, less STEP/2 while the half-LSB cell is on

and raises CMP when a phase is over. IC1 and IC2 are the currents into each ramp, C1 is the
kit's capacitance of one unit at the corner, and CL1 and CL2 are the loads beside the drawn
capacitors (the comparator's input, switch junctions and wiring). M is the design's count of
C1 units in C2, 8.5, and no bench sets it. V1_0 and V2_0 are each ramp's starting point, the
straight line through its slope near VBE1 taken back to the P edge. DV1 and DV2 are how far
VBE1 has risen when each ramp meets it (0.8 mV on the fast C1 ramp at tt, under 0.1 mV on
C2), and the log term is Q2's drop in t2, when CL2 takes its share of IC2 past Q2. During
calibration both inputs sit on VBE1, so a trial ends in CMP high exactly when the trip point
with the half-LSB cell is below zero. The RTL runs the search and the PWM as it does in
ngspice.

The model bench (benches/model.py, a command bench) takes each parameter from a block run
that measures it, at 0, 20, 100 and 125 C:

| run | deck | gives |
|---|---|---|
| bias, sense and the comparator as a load at DC, each ramp held 5 mV below VBE1 by a probe | benches/model_sense.sp | VBE1 in t1, dVBE in t2 with IB3 through Q2, IC1, IC2, the kit's C1 and C2 |
| the front end less its logic, the comparator a load whose output nothing uses: t1, t2 and t1 again with the bench's own phase lengths | benches/model_ramps.sp | each ramp's slope and starting point, DV1, DV2 |
| the comparator on bench ramps of those slopes and starting overdrives, at code 32 | benches/model_delays.sp | TD1 and TD2, each from the bench ramp's crossing to CMP rising |
| the core's trim bench | benches/core_trim.sp | STEP and VOS |

A ramp's start depends on how far the phase before it ran past VBE1, so the ramps run twice.
The first run takes its phase lengths from the DC figures, with a typical load and delay.
The second takes them from the comparator's edges on the bench ramps of the first. No
figure comes from the whole front end except the code it locked, which the model holds,
since one trim step moves D by about 0.05 pp. CL1 is the ramp's current over its slope less
the drawn C1, and CL2 likewise less the drawn C2. VBE1(T) is a least-squares fit of three
parameters through the four temperatures and RATIO and RATIO_TC one of two, and the other
parameters hold at each temperature and are interpolated between them.

The whole front end then runs at the four temperatures and at 60 C, where no block ran, and
the model is compared with it at the locked code:

| row | figure | limit |
|---|---|---|
| model_agreement | largest \|D(model) - D(transistors)\| at 0, 20, 100 and 125 C | 0.05 pp |
| model_unfitted | \|D(model) - D(transistors)\| at 60 C, parameters interpolated | 0.05 pp |
| model_corner | \|D(model) - D(transistors)\| at the corner's own temperature, from block runs at that temperature alone (benches/model_corner.py) | 0.05 pp |

The model and model_corner benches of the clean-clone CI run of 4fc1c2b (the transistor
figures are the extracted core with the other blocks schematic, the model's come from block
runs on the same netlists; model_corner runs at tt alone):

| corner | model_agreement, worst | at | model_unfitted (60 C) | model_corner | locked codes at 0, 20, 100, 125, 60 C | model's own search | effective C2/C1 at 20 C |
|---|---|---|---|---|---|---|---|
| tt | 0.0181 pp | 125 C | 0.0065 pp | 0.0035 pp | 32 at each | 32, 32, 32, 31, 32 | 8.05 |
| slow | 0.0223 pp | 125 C | 0.0080 pp | not run | 32 at each | 32 at each | 8.12 |
| fast | 0.0226 pp | 125 C | 0.0062 pp | not run | 32 at each | 32, 32, 31, 31, 32 | 8.02 |

The transistors' codes come from the 2 MHz calibration of the model's whole runs, so they
need not be the codes of the 1 MHz calibration in the other benches (31 at fast in the typ
bench).

The crossing delays are long, TD1 1.2 to 1.7 us on the C1 ramp and TD2 2.6 to 3.5 us on the
C2 ramp, because the amplifier integrates the ramp until its second stage
has swung AOUT to the Schmitt's threshold. They differ by about 1.5 us, which is about 2 pp
of D, so a model with one delay could not meet the row. IC1 and IC2 come out within 0.4 % of
the 100 nA of IREF. Note that only the ramp's slope enters t1 and t2: IC and CL
split it into a current and a capacitance, so that C2 can be the design's count.

The model's M is the design's, so the model_corner row also checks that C2 is drawn as
designed. With C2 one unit short (tests/faults/c2_unit_missing.patch) every block run and
the whole front end follow the patched circuit, but the model still holds 8.5 units of C1
beside the load that the ramps run finds, so its t2 is about 13 % longer than the
transistors'. On a patched copy the model_corner row read 2.53 pp at tt, 2.48 pp at slow
and 2.51 pp at fast. The fault c2_unit_missing_model reruns the model_corner bench, which
needs one temperature's block runs and one whole run, so it costs far less than the model
bench.

The whole runs of both benches use a 2 MHz bench clock and stop at 300 us, after two periods
(CPU time section). Measured with /usr/bin/time around `signoff sim` on ba9f948 while other
work loaded the machine, the model bench took 1127 CPU seconds for its three corners and the
model_corner bench 96 at tt. Rerun by hand at tt and 20 C from that run's decks, one whole
run took 31 s and one temperature's block runs 42 s (the core's trim bench 10 s, the ramps
runs 10 and 9 s, the comparator run 9 s, the DC run 5 s).

At 125 C (tt and fast) and 100 C (fast) the model's own search locks 31 where the
transistors locked 32 on the 2 MHz clock. The model's trip point comes from the core's trim
bench, which reads AOUT at half of VDDA and takes a
straight line through codes 0 and 63, so it can sit a fraction of an LSB away from the
transistors' trip. This is why the comparison holds the transistors' code.

`make model` runs the model bench at the three corners and then the records that are too
long for CI, on the model alone: D and the two-point residual in 5 C steps from 0 to
125 C with the model's own search at each step (parameters interpolated between the fitted
temperatures, as model_unfitted checks at 60 C), and calibration over 300 draws of the
untrimmed offset at tt and 27 C.

`make model` reads the untrimmed sigma from the run logs of the offset bench's 30 seeds in
the last sign-off run (`--build=DIR` for another build folder, `--sigma-mv=S` to give it, and
`--fitted` to skip the model bench and use the fits already in build/model/fitted/). With
the fits of the model bench runs of the clean-clone CI run of 4fc1c2b (`--fitted`, the sigma
from that run's 30 seeds, 0.751 mV) it gave, on the model alone:

| record | tt | slow | fast |
|---|---|---|---|
| worst two-point residual in 5 C steps, 0 to 125 C | 0.321 C | 0.111 C | 0.246 C |
| worst residual offset over 300 draws at 27 C | 0.0734 mV | | |
| draws above 0.2 mV | 0 of 300 | | |

The 5 C sweep at tt finds a larger residual than the four transistor points (0.180 C),
because the model's own search changes code between the fitted temperatures (31 at 125 C),
and each step takes its own half-LSB rounding.

### Logic layout

The flow bench (benches/flow.py, `make flow`) takes lortherm_logic from the RTL through the
stock OpenROAD flow of ORFS for ihp-sg13g2, with the design configuration, SDC, track grid and
slack script in flow/. It runs synthesis, floorplan, placement, clock tree, routing, the
final report and the flow's KLayout DRC on 2 cores, then times the routed netlist with its
SPEF in OpenSTA, once with the slow Liberty (1.08 V, 125 C) and once with the fast one
(1.32 V, -40 C), each with a 5 % early and late derate on cells and wires. The flow itself
repairs both corners at once with a hold margin of 0.1 ns.

clk is the 1 MHz bench clock and reaches sar_cal through the clock gate. cmp clocks
phase_seq and is constrained as a 100 ns clock, although its rising edges are at least one
ramp (over 10 us) apart. rst_n, cmp into sar_cal's synchronizer, and done into phase_seq's
reset cross between the two clocks or arrive at any time, so each has a 20 ns bound without
a hold check. That bound sets the worst setup slack. The outputs have a tenth of their
clock's period (100 ns on clk, 10 ns for p on cmp).

| figure | value |
|---|---|
| standard cells | 184 |
| cell area | 2927 um2 in a core of 8578 um2 (die 16865 um2 with the supply rings) |
| violations | 0 after detailed routing, 0 DRC, 0 antenna |
| setup slack | 19.40 ns (slow), 19.76 ns (fast) |
| hold slack | 0.306 ns (slow), 0.0996 ns (fast) |

The KLayout deck also flags its 15 density rules, which judge a whole die's fill over tiles
of 800 um. A block of about 130 um cannot meet them alone, so the bench prints them as
drc_density_markers and leaves them out of the violation count. The rules are taken from
the deck's own density switch, not from a list of ours. The flow's `make lvs` is left out
because it fails as installed: with the platform's settings it writes "LVS not supported on
this platform" and runs nothing, and with the platform's deck named it stops with "'source':
No layout loaded". The figures above come from the flow bench of the clean-clone CI run of 2c324d2, the same
bench that `make flow` runs.

## Logic bench

We check the logic in Icarus inside the real-number model (model/lortherm_pwm_model.sv), so
the RTL sees a comparator with the trip point, trim step and crossing delays of the front
end. benches/logic_tb.sv locks the trim at offsets on and beside the LSB boundaries of
twelve codes across the range (the ideal code k, and k plus and minus 0.49 and 0.51 LSB),
at both ends of the trim reach and beyond it, where the code must clamp at 0 or 63. Every
calibration must raise DONE at the 321st clock after RST_N is released, with ten PRE pulses
of 4 clocks (one trial each for bits 5 to 2, three each for bits 1 and 0). PWM must stay low until DONE and then toggle on every rising CMP and at no
other time. D is measured over three periods at 0, 27, 60, 85 and 125 C and must match
t2/(t1+t2) from the model's equations to within 1e-4.

The expected code follows from the trial. A bit is kept when VOS + (code - 32) STEP < 0,
that is when the trip point with the half-LSB cell on is below zero. With c = 31.5 - VOS/STEP,
the continuous code where VTH is zero in PWM mode, the search ends on

    code = min(63, max(0, ceil(c - 1/2)))

which is c rounded to the nearest code. A tie (c = k + 1/2) goes to the lower code k,
because CMP stays low when the trip point is exactly zero. A tie is only exact when the
arithmetic is, so ten ties from c = -0.5 to 63.5 are checked on a second model with
STEP = 2^-12 V. In the nominal model (0.2 mV) VOS = 0 is the one tie checked.

benches/logic_reset_tb.sv asserts RST_N at points drawn with a fixed seed ($urandom seed
12345) in eight states: settling, a trial with PRE high and with PRE low, the finish clock,
the first phase after DONE, PWM with P low and with P high, and the 100 ns after a P edge
while CMP is still high. There are eight points in each state plus power-on, and reset is
held for up to 3 us. After every reset PWM, DONE, TRIM, PRE and CMP must be known and at
their reset values (CMP low at first, then deciding on code 0), and the next calibration
must complete as above. The figure counts each output once per reset point when it was
found unknown, floating or wrong. Note that a bench must drive RST_N low by an assignment
from X. A low initial value in the declaration makes no event in Icarus, so the flops
would reset only at the first clock edge.

`python3 -m benches.logic` compiles and runs both benches in build/logic-bench/ (in
$SIGNOFF_DIR under signoff) and fails when either does not compile, does not finish or
prints no figure. The stand-in comparator bench benches/logic_stand_in_tb.sv stays as
the check that `make logic-test-gates` also runs on the synthesised netlist.

The figures below are from the logic bench and its fault in the clean-clone CI run of
2c324d2; the bench takes about a second.

| figure | limit | result |
|---|---|---|
| logic.failures | 0 | 0, with 28037 checks passed in 82 calibrations and 651 PWM edges |
| logic.unknown_outputs | 0 | 0 at 65 reset points |
| either, with tests/faults/sar_keep_sense.patch applied | above 0 | 82 failures, 65 unknown outputs |

## Commands

Run: `make typ`

Test: `make test`

| target | what it does |
|---|---|
| `make typ` | whole front end at typical and 27 C: reset, calibration, then PWM; prints D, the locked trim code and the supply current |
| `make corners` | the whole front end at 0, 20, 100 and 125 C at every corner, with the two-point residual |
| `make mc` | the offset bench over the 30 fixed mismatch seeds at typical |
| `make noise` | per-period temperature noise at the slow corner and 125 C, printed as an estimate from .noise plus sampled kT/C, with its terms |
| `make pex` | draws the core, runs `signoff run signoff/core.toml` (DRC, LVS, extraction, the core's trim row), then reruns calibration (offset bench) and noise on the extraction |
| `make crossings` | the trim, offset and slope benches at the crossings of the ranges (benches/crossings.toml), once per design change and outside CI |
| `make powerup` | the typ bench powered up from 0 V (50 us ramps, reset released at 5 us) beside the same bench from its operating point, at tt, slow and fast (benches/powerup.toml), once per design change and outside CI; the results are in doc/crossings.md |
| `make layout`, `make layout-png` | the core's layout from layout/core.tcl, and its picture in doc/ |
| `make latchup` | each part of the core's N+ diffusion outside NWell against the 20 um latch-up distance to a substrate tie (benches/latchup.py); part of `make test` |
| `make flow` | the logic through the stock ORFS flow on 2 cores, then its violations and derated slack at slow and fast (build/flow/) |
| `make logic-test` | the stand-in comparator bench on the RTL, then the logic bench and reset test around the model |
| `make test` | `make logic-test`, pytest, `make latchup`, then `signoff run` on every configuration in signoff/ |
| `make test-time` | `make test` under `/usr/bin/time -v`, then its CPU time in minutes, user plus system (build/test-time.txt) |
| `make model` | the model bench at every corner with its table of parameters and errors, then the model's 5 C sweeps and 300 offset draws (build/model/) |
| `make datasheet` | doc/datasheet.md and its plots from the last sign-off run, the model records and typ runs at tt against VDDA and IREF (needs matplotlib) |

## Sign-off

The project needs `signoff`, the installed sign-off command, and judges every figure with
it against the locked limits in signoff/lortherm-pwm.limits.toml. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list
of open items, signoff/pending, which CI prints.

There are two configurations. signoff/lortherm-pwm.toml holds the specification's rows on
the whole front end, with the drawn core simulated from its extraction. signoff/core.toml
judges the core alone (DRC, LVS, extraction and one trim row), and `make test` runs both.

Other tools used: ngspice 45 with the IHP SG13G2 models under $PDK_ROOT, xschem, Magic and
KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD and OpenSTA with the ORFS flow under
$FLOW_HOME, and Python 3 with NumPy and pytest (matplotlib for the plots in doc/). `.ci/run` installs what is missing.
