# Crossings

The short benches were run once outside CI at the crossings of the specification's ranges,
with `signoff sim benches/crossings.toml BENCH --corner CROSSINGS` (`make crossings` runs
them one at a time). The tables hold the runs of 9556092: the mirror's gate line behind a
common-gate NMOS from the IREF pin and decoupled to VDDA, 24 fF in the Schmitt trigger's
snap, the trim reference biased as the input pair, the bench reference at exactly 100 nA,
trtol 1 in every run and the slope bench at 50 ns steps, core extracted and the other blocks
schematic. Runs of earlier revisions are left out; the trim and offset figures below are
those of 255b33d to the digits shown. Every run in this file was repeated on 4fc1c2b, whose
drawn core has a substrate tie at the left end of each input-pair row, and gave the same
figures to the digits shown, except the D values of the power-up runs noted there.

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

The limits are a reach of at least 4 mV on the smaller side and a gain of at least 15000.
The project's row trim_lsb asks for a step of at most 0.18 mV and is judged at tt, slow and
fast, and its row trim_range_cold holds the reach at 0 C at tt and fast at 1.14 and 1.26 V.
The Schmitt's thresholds come from the bench's probe.

| crossing | range_mv | lsb_mv | gain | schmitt_low_v, schmitt_high_v | result |
|---|---|---|---|---|---|
| ss_hot | 5.51 | 0.175 | 1.19e5 | 0.352, 0.644 | met |
| ff_cold_low | 4.12 | 0.131 | 1.90e5 | 0.346, 0.655 | met |
| ff_hot_low | 4.56 | 0.145 | 5.22e4 | 0.346, 0.613 | met |
| ff_wcs | 5.31 | 0.169 | 6.17e4 | 0.383, 0.680 | met |
| ss_bcs | 4.26 | 0.135 | 3.91e5 | 0.354, 0.683 | met |
| sf_27 | 4.75 | 0.151 | 3.07e5 | 0.389, 0.711 | met |
| sf_125 | 5.10 | 0.162 | 1.31e5 | 0.389, 0.680 | met |
| fs_27 | 4.58 | 0.146 | 1.92e5 | 0.348, 0.680 | met |
| fs_125 | 4.93 | 0.157 | 7.41e4 | 0.347, 0.646 | met |

The step rises by about 7 % from 0 to 125 C at one process and passives corner, and over the
crossings it runs from 0.131 mV (ff_cold_low) to 0.175 mV (ss_hot). Most of what is left of
the spread is the rppd's sheet resistance (bcs against wcs moves the step by about 18 %).

## Offset bench

The limit is a residual of at most 0.2 mV after calibration.

| crossing | residual_mv | trim_code | result |
|---|---|---|---|
| ss_hot | 0.077 | 32 | met |
| ff_cold_low | 0.041 | 32 | met |
| ff_hot_low | 0.019 | 31 | met |
| ff_wcs | 0.042 | 31 | met |
| ss_bcs | 0.045 | 32 | met |
| sf_27 | 0.059 | 32 | met |
| sf_125 | 0.083 | 32 | met |
| fs_27 | 0.047 | 32 | met |
| fs_125 | 0.090 | 32 | met |

## Offset bench, mismatch seeds at fast and slow

`signoff sim signoff/lortherm-pwm.toml offset --corner C --samples 10` on 9556092, and the
same on 4fc1c2b:

| corner | seeds | worst residual | untrimmed, mean plus and minus 3 sigma |
|---|---|---|---|
| fast | 10 of 10 | 0.083 mV (seed 5) | -2.01 to +1.34 mV |
| slow | 10 of 10 | 0.045 mV (seed 8) | -1.48 to +0.72 mV |

On 255b33d, slow seed 7 stopped with 'timestep too small' in a trial's comparator edge; with
24 fF in the Schmitt trigger's snap all ten seeds complete. The new bias devices take
mismatch draws too, so a seed number no longer draws the same offsets as on 255b33d.

## Slope bench

The judged figure is leak_diff_pct, at most 0.1 % of IB3. The bench also prints c_ratio,
which the crossings do not judge (the capacitor_ratio row asks for 7.8 to 8.7 at tt, slow
and fast).

| crossing | leak_diff_pct | c_ratio | slope_vc2_ratio | result |
|---|---|---|---|---|
| ss_hot | 0.056 | 8.19 | 0.997 | met |
| ff_cold_low | 0.013 | 8.09 | 0.990 | met |
| ff_hot_low | 0.152 | 8.02 | 0.996 | missed, see below |
| ff_wcs | 0.060 | 8.11 | 0.999 | met |
| ss_bcs | 0.0079 | 8.02 | 0.994 | met |
| sf_27 | 0.0091 | 8.16 | 0.991 | met |
| sf_125 | 0.076 | 8.15 | 0.997 | met |
| fs_27 | 0.0024 | 8.15 | 0.991 | met |
| fs_125 | 0.031 | 8.07 | 0.997 | met |

At ff_hot_low the slope bench misses the row. At ff and 125 C the difference grows as VDDA
falls (0.036 % at 1.26 V), through the mux's switches and not through junctions that only one
ramp carries (doc/failures.md). The sign-off holds this case as the row
ramp_leakage_match_low_supply, at the fast corner with VDDA at 1.14 V, where it gives the same
0.152 %, and the row stands in signoff/pending. The figure is that of 107 nA (0.142 %) scaled
by the reference, since the leakage is the same and IB3 is 7 % smaller.

## Power-up

`make powerup` (benches/powerup.toml) runs the typ bench with VDDA, VDDD and the bench's
reference sink ramped from 0 V in 50 us, every node at 0 V (`uic`) and RST_N released at
5 us, beside the unchanged typ bench, which starts from its operating point. The circuit is
the bias cell with its start-up path (MS1 to MS4, sensing VBE1), the gm-tracking trim
reference and estimated wire loads on bias and drivers, the core extracted and the other
blocks schematic, with the settling wait of 80 clocks and the digital bench clock. The runs
below are `signoff sim benches/powerup.toml powerup --corner C` on 4fc1c2b, which
`make powerup` runs.

| corner | code after power-up | D after power-up | code, settled start | D, settled start | result |
|---|---|---|---|---|---|
| tt | 32 | 46.212 % | 32 | 46.212 % | same code |
| slow | 32 | 42.056 % | 32 | 42.055 % | same code |
| fast | 31 | 60.097 % | 31 | 60.097 % | same code |

DONE rose after 321 cycles in all six runs. On 9556092 the same runs gave the same codes and
cycles, with D of 46.211 % from the settled start at tt and 42.055 % after power-up and
42.056 % from the settled start at slow.

The first record, on an earlier revision with the start-up path but a 64-clock wait and the
fixed-current DAC reference, locked 48 instead of 32 at slow (D 0.79 pp, about 5 C, high), because the
search began at 68.5 us, before VBE1 had settled (72.5 us) and with VBD 339 mV high. Two
slow power-ups run by hand then locked 32 with RST_N released at 20 us and at 500 us. That
set the wait: the first trial must come at least 10 us after VBE1 settles. With 80 clocks
the first pre-set comes at 85.5 us after a release at 5 us.

## Run times

The 27 crossing runs of e31c207, with 20 ns slope steps, took 25.8 CPU minutes together
(`time` around `signoff sim`, seven at a time). The runs of 9556092 were not timed. The
32 runs of 4fc1c2b (the 27 crossing runs, the 20 seeds at fast and slow and the three
power-up benches) took 54.7 CPU minutes together and 13:12 wall, seven at a time (`time`
around them all).
