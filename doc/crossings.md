# Crossings

The short benches were run once outside CI at the crossings of the specification's ranges,
with `signoff sim benches/crossings.toml BENCH --corner CROSSINGS` (`make crossings` runs
them one at a time). The tables hold the runs of 35dff1f: the gm-tracking trim reference,
bits 1 and 0 voted, the digital bench clock, core extracted and the other blocks schematic;
the slope bench with its 20 ns step (its commit). Runs of earlier revisions are left out.

| crossing | process, VDDA, temperature, passives and bipolars |
|---|---|
| ss_hot | ss, 1.14 V, 125 C, wcs |
| ff_cold_low | ff, 1.14 V, 0 C, bcs |
| ff_hot_low | ff, 1.14 V, 125 C, bcs |
| ff_wcs | ff, 1.26 V, 125 C, wcs |
| ss_bcs | ss, 1.14 V, 0 C, bcs |
| sf_27, sf_125 | sf, 1.2 V, 27 and 125 C, typ |
| fs_27, fs_125 | fs, 1.2 V, 27 and 125 C, typ |

Every run below printed its figures.

## Trim bench

The limits are a reach of at least 4 mV on the smaller side and a gain of at least 15000;
the project's row trim_lsb asks for a step of at most 0.18 mV, judged at tt, slow and fast.
The Schmitt's thresholds come from the bench's probe.

| crossing | range_mv | lsb_mv | gain | schmitt_low_v, schmitt_high_v | result |
|---|---|---|---|---|---|
| ss_hot | 5.82 | 0.185 | 1.12e5 | 0.352, 0.644 | step over 0.18 mV |
| ff_cold_low | 3.72 | 0.118 | 1.89e5 | 0.346, 0.655 | reach under 4 mV |
| ff_hot_low | 5.07 | 0.161 | 5.08e4 | 0.346, 0.613 | met |
| ff_wcs | 5.69 | 0.181 | 6.29e4 | 0.383, 0.680 | step over 0.18 mV |
| ss_bcs | 3.77 | 0.120 | 3.81e5 | 0.354, 0.683 | reach under 4 mV |
| sf_27 | 4.34 | 0.138 | 3.00e5 | 0.389, 0.711 | met |
| sf_125 | 5.45 | 0.173 | 1.27e5 | 0.389, 0.680 | met |
| fs_27 | 4.26 | 0.135 | 1.90e5 | 0.348, 0.680 | met |
| fs_125 | 5.36 | 0.170 | 7.10e4 | 0.347, 0.646 | met |

The gm-tracking reference takes out most of the step's spread over process, but not its
rise with temperature: the step goes from 0.118 mV (0 C) to 0.185 mV (125 C), about 0.4 %
per C. The three sign-off corners pair cold with slow and hot with fast, where the two
trends partly cancel (0.136 to 0.158 mV); the crossings that pair them the other way miss
the reach at 0 C with bcs passives (3.72 and 3.77 mV) and the step at 125 C with wcs
passives (0.185 and 0.181 mV). A ratio of the largest to the smallest step of 1.57 leaves no
choice of unit that meets both bars at every crossing; the reference's temperature
coefficient must come down first. This is open and not in any sign-off row.

## Offset bench

The limit is a residual of at most 0.2 mV after calibration.

| crossing | residual_mv | trim_code | result |
|---|---|---|---|
| ss_hot | 0.083 | 32 | met |
| ff_cold_low | 0.035 | 32 | met |
| ff_hot_low | 0.027 | 31 | met |
| ff_wcs | 0.048 | 31 | met |
| ss_bcs | 0.037 | 32 | met |
| sf_27 | 0.052 | 32 | met |
| sf_125 | 0.089 | 32 | met |
| fs_27 | 0.043 | 32 | met |
| fs_125 | 0.097 | 32 | met |

## Offset bench, mismatch seeds at fast and slow

`signoff sim signoff/lortherm-pwm.toml offset --corner C --samples 10` on 35dff1f:

| corner | seeds | worst residual | untrimmed, mean plus and minus 3 sigma |
|---|---|---|---|
| fast | 10 of 10 | 0.119 mV (seed 10) | -4.47 to +4.15 mV |
| slow | 7 of 10 | 0.064 mV (seed 4) | not read: 3 seeds missing |

At slow, seeds 1, 6 and 10 calibrated, but the operating point of the first DC sweep after
the transient (the Schmitt probe, with the logic overridden) failed through gmin stepping,
source stepping and the transient operating point, with rppd's vmax warnings on the trim
reference's resistors. The bench on ba9f948 (analog clock, 200 ns steps) failed on the same
three seeds the same way, so the digital clock did not bring it in. It is open: the bench needs
that operating point to start from the transient's end, or a better start for the trim
reference's nodes.

## Slope bench

The judged figure is leak_diff_pct, at most 0.1 % of IB3. The bench also prints c_ratio,
which the crossings do not judge (the capacitor_ratio row asks for 7.8 to 8.7 at tt, slow
and fast).

| crossing | leak_diff_pct | c_ratio | slope_vc2_ratio | result |
|---|---|---|---|---|
| ss_hot | 0.053 | 8.17 | 0.997 | met |
| ff_cold_low | 0.012 | 8.08 | 0.990 | met |
| ff_hot_low | 0.142 | 8.02 | 0.996 | missed, see below |
| ff_wcs | 0.058 | 8.11 | 0.999 | met |
| ss_bcs | 0.0075 | 8.01 | 0.994 | met |
| sf_27 | 0.0085 | 8.15 | 0.992 | met |
| sf_125 | 0.071 | 8.13 | 0.997 | met |
| fs_27 | 0.0024 | 8.13 | 0.991 | met |
| fs_125 | 0.030 | 8.07 | 0.997 | met |

At ff_hot_low the slope bench misses the row: 0.687 % of IB3 leaks into VC1 and 0.544 % into
VC2. At ff and 125 C the difference grows as VDDA falls (0.036 % at 1.26 V), through the
mux's switches and not through junctions that only one ramp carries (doc/failures.md). The
sign-off now holds this case as the row ramp_leakage_match_low_supply, at the fast corner
with VDDA at 1.14 V, where it gives the same 0.142 %, and the row stands in signoff/pending.

With a 50 ns step the slope bench stopped at sf_27 with 'timestep too small' in Q1, 25 us
into the run; at 20 ns every crossing ran, with the figures above.

## Power-up

`make powerup` (benches/powerup.toml) runs the typ bench with VDDA, VDDD and the bench's
reference sink ramped from 0 V in 50 us, every node at 0 V (`uic`) and RST_N released at
5 us, beside the unchanged typ bench, which starts from its operating point. The circuit is
the bias cell with its start-up path (MS1 to MS3), the gm-tracking trim reference and
estimated wire loads on bias and drivers, the core extracted and the other blocks schematic,
with the settling wait of 80 clocks and the digital bench clock. The runs below are
`signoff sim benches/powerup.toml powerup --corner tt,slow,fast` on 35dff1f.

| corner | code after power-up | D after power-up | code, settled start | D, settled start | result |
|---|---|---|---|---|---|
| tt | 32 | 46.145 % | 32 | 46.145 % | same code |
| slow | 32 | 42.011 % | 32 | 42.011 % | same code |
| fast | 31 | 59.954 % | 31 | 59.954 % | same code |

DONE rose after 321 cycles in all six runs.

The first record, on an earlier revision with the start-up path but a 64-clock wait and the
fixed-current DAC reference, locked 48 instead of 32 at slow (D 0.79 pp, about 5 C, high), because the
search began at 68.5 us, before VBE1 had settled (72.5 us) and with VBD 339 mV high. Two
slow power-ups run by hand then locked 32 with RST_N released at 20 us and at 500 us. That
set the wait: the first trial must come at least 10 us after VBE1 settles. With 80 clocks
the first pre-set comes at 85.5 us after a release at 5 us.

## Run times

The nine slope runs at 20 ns took 437 CPU seconds together (about 49 s each). The trim and
offset runs at the crossings, the seeds and the power-up runs were not timed one by one.
