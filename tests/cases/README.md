# Synthetic PWM cases

The `.dat` files here are written by `make_cases.py` (run `python3 tests/cases/make_cases.py`)
and are in the format of ngspice `wrdata FILE v(p) v(done)`: four columns, time then P, time
then the done flag. wrdata has no comment syntax, so this note is where their origin is kept.
The pwm tests regenerate the arrays and check that the committed files still match.

The waveforms are deterministic. Edges are tanh steps with a 20 ns time constant on a 1.2 V
swing, and the time grid is uneven like a transient's, with dense points around every edge.
The done flag rises at 20 us, after one stray pulse on P that must not count. After done, P
starts low (t1) and every period runs from a rising edge to the next one.

| file | complete periods after done | used for |
|---|---|---|
| typical.dat | 9, t1 16.5 to 19.5 us, t2 21.3 to 25 us | command line, per-period D |
| short.dat | 5 | truncation (`--periods 8` must fail and report 5) |
| overshoot.dat | 11 of 40 us, five at D = 55 % then six at 45 %, 1.14 V supply, 5 ns to 2.4 V on every rising edge | thresholds from the supply column |
| glitch.dat | 11 at D = 55 % on 1.2 V, with a 5 ns full-swing spike inside a t1 | glitch rejection |
| stuck.dat | none, P held at 0 V with 1 uV of seeded noise | stuck-line rejection |

The last three have a third vector, the supply (wrdata `v(p) v(done) v(vddd)`), so six columns.
The tests build the same waveforms in the other order and with other glitch widths in memory.

The files with errors (empty, garbled, NaN, time out of order) are derived from `typical.dat`
inside the tests.

## Flow reports

The `flow_*` files feed tests/test_flow.py. `flow_route.log` is cut down from a detailed-route
log of the flow, with the counts changed so that the last pass (2 violations, 3 antenna nets)
differs from the earlier ones. `flow_drc.lyrdb` is a KLayout report in the form that the
flow's `make drc` writes, with three M1.b markers (one item has a multiplicity of 2) and one
global density marker. `flow_density.lydrc` is two rules and two `$densityRules` blocks of
the platform's minimal DRC deck.

## Logic bench output

`logic_tb_fault.log` is the output of `benches/logic_tb.sv` with the sar_keep_sense fault
applied (tests/faults/sar_keep_sense.patch): 82 FAIL lines and `failures = 82`.
`logic_reset_tb.log` is the output of a clean run of `benches/logic_reset_tb.sv`, with
`reset_points = 65` and `unknown_outputs = 0`. Absolute paths in the `$finish` lines were cut to
the project's own. The missing, repeated and garbled outputs are derived from these two
inside tests/test_logic_bench.py.

## Model block figures

`model_blocks_tt.json` holds the block figures of one model bench run at tt (0, 20, 100 and
125 C), copied from its params.json, with the codes that the whole front end locked and the
model's D that the bench printed. Its `source` field names the run. tests/test_model.py fits
the model from it and checks that a doubled C1, a dVBE 10 % high or a VBE1 5 % high moves D
at 20 C by more than 0.05 pp.
