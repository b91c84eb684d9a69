# Crossings

The short benches were run once outside CI at the crossings of the specification's ranges,
with `signoff sim benches/crossings.toml BENCH --corner CROSSING` (`make crossings` runs
them all). The table holds the runs of the final design of this revision (second stage at
0.15 uA, thin-oxide pre-set, C2 at 8.5 units, core extracted). Runs of earlier revisions of
the same day are left out, because the comparator changed after them.

| crossing | process, VDDA, temperature, passives and bipolars |
|---|---|
| ss_hot | ss, 1.14 V, 125 C, wcs |
| ff_cold_low | ff, 1.14 V, 0 C, bcs |
| ff_wcs | ff, 1.26 V, 125 C, wcs |
| ss_bcs | ss, 1.14 V, 0 C, bcs |
| sf_27, sf_125 | sf, 1.2 V, 27 and 125 C, typ |
| fs_27, fs_125 | fs, 1.2 V, 27 and 125 C, typ |

| bench | crossing | figure | limit | result |
|---|---|---|---|---|
| slope | ss_hot | leak_diff_pct 0.053 % of IB3 | at most 0.1 | met |
| offset | ss_hot | residual_mv 0.111 mV (code 32) | at most 0.2 | met |
| trim | ss_hot | no figure: a .dc sweep point failed to converge even through the transient operating point | trim reach at least 4 mV, gain at least 15000 | not measured, listed in signoff/pending |
| trim | ff_cold_low | range_mv 6.38 mV, gain 1.8e5 | 4 mV, 15000 | met |
| slope | ff_cold_low | leak_diff_pct 0.012 % of IB3 | at most 0.1 | met |

Not run on this revision: offset at ff_cold_low, and every bench at ff_wcs, ss_bcs, sf_27,
sf_125, fs_27 and fs_125. On the revision before (second stage at 0.2 uA, schematic core),
the trim bench met both rows at all eight crossings (reach 4.26 to 9.95 mV, gain 3.6e4 to
3.8e5) and the slope bench met its row at all eight (0.0006 to 0.057 % of IB3), but those
figures do not stand for the final circuit.

Self-heating was then switched off on the sense block's bipolars. Of the three benches
only slope contains the sense block, and it was rerun at two crossings on that circuit:

| bench | crossing | figure | limit | result |
|---|---|---|---|---|
| slope | ss_hot | leak_diff_pct 0.053 % of IB3 | at most 0.1 | met |
| slope | ff_cold_low | leak_diff_pct 0.012 % of IB3 | at most 0.1 | met |

The other crossings were not rerun in this revision, because the trim and offset benches'
.dc sweeps are unchanged while the dc-fallback item stays open.
