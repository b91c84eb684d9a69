# Crossings

The short benches were run once outside CI at the crossings of the specification's ranges,
with `signoff sim benches/crossings.toml BENCH --corner CROSSING` (`make crossings` runs
them all). The tables hold the runs of this revision: second stage at 0.15 uA, thin-oxide
pre-set, C2 at 8.5 units, core extracted, self-heating off in the sense block, and the trim
and offset benches reading each trip with AOUT held at the Schmitt's threshold. Runs of
earlier revisions are left out, because the circuit or the benches changed after them.
The crossing ff_hot_low was added later and run once with the benches of that time (the
offset bench reading the untrimmed offset at mid-scale, the trim bench reading its end codes
in 0.5 uV steps, both with unchanged limits and meaning). The other crossings were not rerun.

| crossing | process, VDDA, temperature, passives and bipolars |
|---|---|
| ss_hot | ss, 1.14 V, 125 C, wcs |
| ff_cold_low | ff, 1.14 V, 0 C, bcs |
| ff_hot_low | ff, 1.14 V, 125 C, bcs |
| ff_wcs | ff, 1.26 V, 125 C, wcs |
| ss_bcs | ss, 1.14 V, 0 C, bcs |
| sf_27, sf_125 | sf, 1.2 V, 27 and 125 C, typ |
| fs_27, fs_125 | fs, 1.2 V, 27 and 125 C, typ |

Every run below printed its figures, and none needed ngspice's transient operating point.
At sf_27 and fs_27 a few trim-bench points converged through source stepping, which ends on
the circuit's one DC solution once both holds are in place.

## Trim bench

The limits are a reach of at least 4 mV on the smaller side and a gain of at least 15000.
The Schmitt's thresholds come from the bench's probe.

| crossing | range_mv | gain | schmitt_low_v, schmitt_high_v | result |
|---|---|---|---|---|
| ss_hot | 7.75 | 1.10e5 | 0.352, 0.644 | met |
| ff_cold_low | 6.38 | 1.82e5 | 0.346, 0.655 | met |
| ff_hot_low | 9.96 | 5.01e4 | 0.346, 0.613 | met |
| ff_wcs | 9.95 | 6.21e4 | 0.383, 0.680 | met |
| ss_bcs | 4.36 | 3.75e5 | 0.354, 0.683 | met |
| sf_27 | 5.44 | 2.95e5 | 0.389, 0.711 | met |
| sf_125 | 8.14 | 1.25e5 | 0.389, 0.680 | met |
| fs_27 | 6.57 | 1.85e5 | 0.348, 0.680 | met |
| fs_125 | 9.52 | 6.97e4 | 0.347, 0.646 | met |

## Offset bench

The limit is a residual of at most 0.2 mV after calibration.

| crossing | residual_mv | trim_code | result |
|---|---|---|---|
| ss_hot | 0.111 | 32 | met |
| ff_cold_low | 0.074 | 32 | met |
| ff_hot_low | 0.111 | 31 | met |
| ff_wcs | 0.121 | 31 | met |
| ss_bcs | 0.045 | 32 | met |
| sf_27 | 0.068 | 32 | met |
| sf_125 | 0.128 | 32 | met |
| fs_27 | 0.077 | 32 | met |
| fs_125 | 0.159 | 32 | met |

## Slope bench

The judged figure is leak_diff_pct, at most 0.1 % of IB3. The bench also prints c_ratio,
which the crossings do not judge (the capacitor_ratio row asks for 7.8 to 8.7 at tt, slow
and fast).

| crossing | leak_diff_pct | c_ratio | slope_vc2_ratio | result |
|---|---|---|---|---|
| ss_hot | 0.053 | 8.19 | 0.995 | met |
| ff_cold_low | 0.012 | 8.16 | 0.980 | met |
| ff_hot_low | 0.142 | 8.04 | 0.996 | missed, see below |
| ff_wcs | 0.058 | 8.13 | 0.998 | met |
| ss_bcs | 0.0075 | 8.04 | 0.994 | met (rerun with t1 ending near the crossing, see below) |
| sf_27 | 0.0085 | 8.22 | 0.986 | met |
| sf_125 | 0.070 | 8.17 | 0.993 | met |
| fs_27 | 0.0024 | 8.17 | 0.988 | met |
| fs_125 | 0.030 | 8.09 | 0.995 | met |

At ss_bcs the bench first held t1 for a fixed 30 us, and the fast C1 ramp ran VC1 up to
1.07 V, where IB3's source leaves saturation. Its recovery when t2 started kicked Q2's node
up by 29 mV, VC2 briefly passed the start of the slope window, and the bench printed
c_ratio 29.7 and slope_vc2_ratio 0.27 while the ramp itself was sound. The bench now ends t1
about where the comparator would (C1's ramp to VBE1 plus 2 us), and its rerun at ss_bcs gave
the figures in the table. The other seven slope rows were run with the fixed 30 us t1 and
were not rerun. At tt the bench now gives c_ratio 8.20 (8.24 in the previous clean-clone run).

## Power-up

`make powerup` (benches/powerup.toml) runs the typ bench with VDDA, VDDD and the bench's
reference sink ramped from 0 V in 50 us, every node at 0 V (`uic`) and RST_N released at
5 us, beside the unchanged typ bench, which starts from its operating point. The circuit is
the bias cell with its start-up path (MS1 to MS3) and estimated wire loads on bias and
drivers, the core extracted and the other blocks schematic. tt and slow come from the first
`make powerup`, which stopped after the missed slow row. fast was then run on its own with
`signoff sim benches/powerup.toml powerup --corner fast`, and the target now runs every
corner before it fails.

| corner | code after power-up | D after power-up | code, settled start | D, settled start | result |
|---|---|---|---|---|---|
| tt | 32 | 46.147 % | 32 | 46.147 % | same code |
| slow | 48 | 42.807 % | 32 | 42.013 % | missed, 16 codes and 0.79 pp (about 5 C) high |
| fast | 31 | 59.929 % | 31 | 59.928 % | same code |

DONE rose after 305 cycles in all six runs. At slow the search starts before the front end
has settled. The bias lines follow VDDA and settle only after the ramp ends, and the first
pre-set comes 64 clocks after the reset release, at 68.5 us. The startup deck run by hand
with the same ramps and reset (schematic bias, slow) has VBP, VBPC and VBN within 0.5 mV of
their settled values at 57 to 60 us, VBE1 at 72.5 us (still 6.3 mV short at the pre-set) and
VBD 339 mV high at the pre-set. Two more slow power-ups, run by hand from the same deck, lock
32 with RST_N released at 20 us (first pre-set at 83.5 us, VBE1 settled, VBD still about
300 mV high) and at 500 us (everything settled). So the code at slow is lost to the early
release and the VBE1 settling, and the VBD offset alone did not move it there. With a
reset released before the supply is up, the first trial must come at least 10 us after VBE1
settles, about 83 us at slow, which is 79 clocks after a release at 5 us.

The typ bench's runs take about 190 s of one core each (850 us), so `make powerup` needs
about 19 minutes of CPU.

At ff_hot_low the slope bench misses the row: 0.687 % of IB3 leaks into VC1 and 0.544 % into
VC2. At ff and 125 C the difference grows as VDDA falls (0.036 % at 1.26 V), through the
mux's switches and not through junctions that only one ramp carries (doc/failures.md). The
sign-off now holds this case as the row ramp_leakage_match_low_supply, at the fast corner
with VDDA at 1.14 V, where it gives the same 0.142 %, and the row stands in signoff/pending.

## Run times

Each run is one ngspice process, so CPU time equals wall time within a few seconds. The
trim bench took 124 to 312 s (563 s at sf_27, on a loaded machine and with its source
stepping), the offset bench 96 to 141 s and the slope bench 61 to 106 s. At ff_hot_low the
trim bench took 69 s, the offset bench 54 s and the slope bench 50 s of CPU time.
