# lortherm-pwm

lortherm-pwm is the temperature-to-duty-cycle front end of a passive HF RFID temperature tag
for unattended substations, on IHP SG13G2. It runs from a regulated VDDA of 1.14 to 1.26 V
over 0 to 125 C and turns temperature into a PWM whose duty cycle D = t2/(t1+t2) rises by
about 0.15 percentage point per C. A delayed-phase generator makes the two phases, and a
comparator trims its own offset with a successive-approximation search at every power-up.

## How it works

Three equal currents IB1, IB2 and IB3 (100 nA) come from a low-voltage PMOS cascode mirror.
IB1 biases Q1 (one npn13G2 emitter) at VBE1, and IB2 biases Q2 (eight emitters) at VBE2.
IB3 charges C1 (3 pF) from ground up to VBE1 in t1, then C2 (33 pF) in t2. The bottom plate
of C2 sits on Q2's node, so C2 ramps from VBE2 to VBE1, and Q2 carries IB2 in t1 and IB3
through C2 in t2, exactly one IB in both phases. C2 resets by shorting its plates. So t1
follows VBE1 and t2 follows delta-VBE, and with m = C2/C1 = 11

    D = m dVBE / (VBE1 + m dVBE)

which is close to proportional to absolute temperature. IB3 drops out of D, since it
charges both capacitors.

```
            IREF
             |
   +------ bias ------+---------------+-------------------+
   | IB1   IB2   IB3  | VBP VBPC      | VBN VBNC          | VBD
   v       v     v    v               v                   v
 +-----------------------+   VC1 +-------+  INP  +--------------+ AOUT +---------+ CMP
 | sense: Q1, Q2 (1:8)   |------>|  mux  |------>| amp: folded  |----->| schmitt |----+
 | C1, C2 = 11 C1, S1,S2 |  VC2  |       |  INN  | cascode + CS |      +---------+    |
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
MSB down for 40 clocks, with PRE shorting the second stage for the first 4. A half-LSB cell
is on during the search, so that it rounds instead of truncating. DONE rises at cycle 305,
the code is held, and phase_seq then toggles P on every rising comparator edge.

## Blocks

| cell | what it holds |
|---|---|
| bias | PMOS cascode mirror from IREF (IREF is the mirror gate line VBP), IB1 to IB3, VBPC, VBN, VBNC and the trim DAC's PMOS gate VBD |
| sense | Q1, Q2, C1, C2, equal 6 pF decoupling on VBE1 and Q2's node, S1 (thick oxide) and its always-off copy on VC2, S2, steering of IB2 and IB3 |
| mux | PMOS switches from VC1, VC2 or VBE1 to INP, and an always-on copy from VBE1 to INN |
| amp | NMOS-input folded cascode with a low-voltage cascode mirror, common-source second stage, pre-set switch |
| trimdac | 6-bit offset-binary PMOS current DAC (1.1 nA units, 24 um2 each) into FA and FB, and the half-LSB cell |
| schmitt | CMOS Schmitt trigger, AOUT to CMP |
| drivers | break-before-make phases PH1 and PH2, S1 control, one-hot mux selects, trim bits and complements, HALF, PRE |
| logic | rtl/: sar_cal, phase_seq and the clock gate, run in ngspice through d_cosim with Verilator |

Leaf cells are xschem schematics in cells/ with the reason for each size beside the
device. The top level is hand-written SPICE in top/. `make` netlists the cells into
build/cells/, builds the Verilator library and synthesises the logic to sg13g2 standard
cells for the supply bench.

## Results

RESULTS_TABLE

## Commands

Run: `make typ`

Test: `make test`

| target | what it does |
|---|---|
| `make typ` | whole front end at typical and 27 C: reset, calibration, eight periods; prints D, the locked trim code and the supply current |
| `make corners` | the whole front end at 0, 20, 100 and 125 C at every corner, with the two-point residual |
| `make mc` | the offset bench over the 30 fixed mismatch seeds at typical |
| `make noise` | per-period temperature noise at the slow corner and 125 C, an estimate |
| `make test` | pytest, then `signoff run` on every configuration in signoff/ |
| `make pex`, `make model`, `make datasheet` | not built yet; they stop with an error |

## Sign-off

The project needs `signoff`, the installed sign-off command, and judges every figure with
it against the locked limits in signoff/lortherm-pwm.limits.toml. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list
of open items, signoff/pending, which CI prints.

Other tools used: ngspice 45 with the IHP SG13G2 models under $PDK_ROOT, xschem, Verilator,
Icarus Verilog, Yosys and Python 3 with NumPy and pytest. `.ci/run` installs what is missing.
