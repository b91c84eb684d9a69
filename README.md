# lortherm-pwm

lortherm-pwm is the temperature-to-duty-cycle front end of a passive HF RFID temperature tag
for unattended substations, on IHP SG13G2. It runs from a regulated VDDA of 1.14 to 1.26 V
over 0 to 125 C and turns temperature into a PWM whose duty cycle D = t2/(t1+t2) rises by
about 0.15 percentage point per C. A delayed-phase generator makes the two phases, and a
comparator trims its own offset with a successive-approximation search at every power-up.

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

At reset the logic holds DONE low: S1 and S2 are closed and both comparator inputs sit on
VBE1. sar_cal waits 64 clocks of the 1 MHz bench clock, then tries each trim bit from the
MSB down for 40 clocks, with PRE asserted for the first 4. PRE holds X2, the second
stage's input, at VREF, the level where a replica of the second stage balances, and pulls
the Schmitt trigger's output low. AOUT then starts inside the hysteresis band with CMP low,
and the trial ends in CMP rising exactly when AOUT falls through the lower threshold, the
same edge that ends t1 and t2 in PWM mode. A half-LSB cell is on during the search, so that
it rounds instead of truncating. DONE rises at cycle 305, the code is held, and phase_seq
then toggles P on every rising comparator edge.

## Blocks

| cell | what it holds |
|---|---|
| bias | PMOS cascode mirror from IREF (IREF is the mirror gate line VBP), IB1 to IB3, VBPC, VBN and the trim DAC's PMOS gate VBD |
| sense | Q1, Q2, C1, C2 (8.5 units), equal 6 pF decoupling on VBE1 and Q2's node, S1 (thick oxide) and its always-off copy on VC2, S2, steering of IB2 and IB3, junction dummies of S2 and the mux's VC2 NMOS on VC1 |
| core | the drawn cell (layout/core.tcl): mux, amp and trimdac below |
| mux | PMOS switches from VC1, VC2 or VBE1 to INP, and an always-on copy from VBE1 to INN |
| amp | NMOS-input folded cascode with a classic cascode NMOS mirror, common-source second stage, pre-set of X2 to a replica level |
| trimdac | 6-bit offset-binary PMOS current DAC (1.1 nA units, 24 um2 each) into FA and FB, and the half-LSB cell |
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
in their own guard rings. signoff/core.toml judges the cell alone: DRC in the kit's KLayout
deck, LVS, capacitance extraction and a trim-reach row on a core-only bench.

![the drawn core](doc/core_layout.png)

## Results

Every figure below comes from the schematic netlists (the core is not drawn yet), with
estimated wire loads, in the `signoff run` of this commit. Corners: tt (1.2 V, 27 C),
slow (ss, 1.14 V, 0 C, wcs passives and bipolars), fast (ff, 1.26 V, 125 C, bcs).

| row | limit | result | run and corner |
|---|---|---|---|
| periods after done | at least 8 | 9 to 11 | typ bench, all corners |
| mean D | 35 to 75 % | 46.7 % (slow), 50.8 % (tt), 64.9 % (fast) | typ bench |
| calibration cycles | at most 400 | 305 | typ bench, all corners |
| trim reach, smaller side | at least 4 mV | 4.28 mV (slow), 5.85 (tt), 9.84 (fast); LSB 0.136, 0.186, 0.313 mV | trim bench |
| residual offset | at most 0.2 mV | 0.067 mV worst (slow) | offset bench, all corners |
| residual offset, 30 seeds | at most 0.2 mV | 0.091 mV worst | offset bench, tt |
| offset before trim, 30 seeds | reported | -3.27 to +2.72 mV (mean plus and minus 3 sigma) | offset bench, tt |
| two-point residual at typical | at most 1.0 C | 0.69 C | corners bench, tt |
| two-point residual, every corner | at most 1.5 C | 1.05 C (fast, at 0 C) | corners bench |
| temperature noise, estimate | at most 0.25 C rms | 0.184 C rms | noise bench, slow at 125 C |
| temperature noise, stretch | at most 0.15 C rms | 0.184 C rms, missed | noise bench, slow at 125 C |
| supply current with logic | at most 5 uA | not measured (see below) | supply bench, tt |
| D shift under 20 mV ripple, stretch | at most 0.3 C | 0.04 C (tt), 0.08 C (fast), 1.09 C (slow), missed | ripple bench |
| model agreement | at most 0.05 pp | not built yet | |
| logic bench, reset test, flow | | not built yet | |

The analog part draws 2.27 uA at tt during calibration and 2.13 uA in PWM mode (typ bench),
and 2.93 uA at most at fast. The supply bench, with the logic as standard cells on the kit's
transistor netlists, stops ngspice with 'timestep too small' at clock edges. A scratch run
outside CI, with the transistor models' gate-current term switched off and reltol 1e-5, took
25 minutes and gave 0.67 uA for the logic during calibration, so the total at tt is about
3.0 uA. That estimate is not a sign-off figure, and the row stays open.

The noise bench finds a crossing delay of 0.72 us on the C1 ramp and 1.47 us on the C2 ramp
at slow and 125 C. The amplifier contributes 55 uV of the 82 uV total at the C2 crossing,
and the noise below 1/T adds 17 uV after weighting.

![D and the two-point residual over temperature](doc/duty_vs_temperature.png)

The plot is written by doc/plots.py (matplotlib) from the corners bench of a sign-off run.

A whole-front-end run (700 us: reset, calibration and about ten periods) takes 75 to 85 s of
one core. The whole `signoff run`, faults included, took 10.5 minutes on 8 cores
(68 minutes of CPU), and `bash .ci/run` on a fresh clone about 16 minutes.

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
| `make layout`, `make layout-png` | the core's layout from layout/core.tcl, and its picture in doc/ |
| `make test` | pytest, then `signoff run` on every configuration in signoff/ |
| `make model`, `make datasheet` | not built yet; they stop with an error |

## Sign-off

The project needs `signoff`, the installed sign-off command, and judges every figure with
it against the locked limits in signoff/lortherm-pwm.limits.toml. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list
of open items, signoff/pending, which CI prints.

There are two configurations. signoff/lortherm-pwm.toml holds the specification's rows on
the whole front end, with the drawn core simulated from its extraction. signoff/core.toml
judges the core alone (DRC, LVS, extraction and one trim row), and `make test` runs both.

Other tools used: ngspice 45 with the IHP SG13G2 models under $PDK_ROOT, xschem, Magic and
KLayout, Verilator, Icarus Verilog, Yosys and Python 3 with NumPy and pytest (matplotlib for
the plots in doc/). `.ci/run` installs what is missing.
