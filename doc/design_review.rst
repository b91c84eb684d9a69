Design review
=============

The plan was reviewed once before design work, a second list of cases came later, and a
review of the first whole circuit over its corners added rows 11 to 20. Rows 21 to 30 came
from a review of the signed-off design and its power-up runs (start-up, model fit, trim
step, last decisions, CPU time) and its lesser repairs. Each
row gives the failing case, its severity, the fix or the reason for none, and the bench or
test that covers it. Benches are named as in signoff/lortherm-pwm.toml and run in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - During calibration PH is 0, so a mux that selects VC1 on PH alone joins VBE1 to C1,
       which S1 holds at ground. VBE1 collapses and the search locks a wrong code.
     - blocks the function
     - The drivers decode one-hot selects from DONE (SEL1 only with PH1 and DONE, SEL2 only
       with PH2 and DONE, the VBE1 path only while DONE is low), and drive every trim bit and
       its complement on VDDA.
     - offset bench prints ``vbe1_cal`` during calibration; typ bench prints ``vbe1_v``
   * - 2
     - Keep-or-clear search truncates, so the residual spans a whole LSB on one side, and a
       near-zero trial starts from the last decision's rail.
     - misses residual_offset
     - A half-LSB cell is on while calibrating, so the search rounds. PRE shorts the second
       stage for the first 4 clocks of each trial.
     - offset bench, rows residual_offset (every corner) and residual_offset_mc (30 seeds)
   * - 3
     - An NMOS switch with one side on grounded C1 leaks from VC2 at fast and 125 C, so t2
       runs long and the fit bends at 125 C.
     - misses residual (fast)
     - Switches on VBE-level nodes are PMOS with the gate at VDDA when open. S1 is a
       thick-oxide NMOS with an always-off copy on VC2. The pre-set switch at the amplifier's
       high-impedance node is thick oxide too, since a thin one leaked nA at fast and 125 C.
     - corners bench at the fast corner, rows residual and residual_tt
   * - 4
     - The noise budget used a 1 MHz band for a ramp-crossing comparator, left Q2's node
       undecoupled and left out the t1 half.
     - misses noise
     - The first stage's output capacitance sets the crossing delay, VBE1 and Q2's node have
       equal 6 pF decoupling, and the sum has the C1 crossing terms.
     - noise bench at slow and 125 C, row noise
   * - 5
     - With equal inputs and a small residual the open-loop operating point sits on a rail,
       so .noise divides by the wrong gain.
     - wrong noise figure
     - The noise bench finds the trip point by a .dc sweep at the locked code in 1 uV steps,
       fails unless the gain there is at least half its peak, and runs .noise there.
     - noise bench; tests/test_noise.py
   * - 6
     - One trim step moves D by about 0.05 pp, the whole model row, so a model that repeats
       the search on another bench's offset can lock the next code.
     - misses model_agreement
     - The model holds the code that the transistor run locked at each temperature, and its
       own search is judged in the logic bench.
     - model bench (prints ``code_transistors_<T>c`` and ``code_model_<T>c``); logic bench
   * - 7
     - The C1 ramp (about 33 mV/us) and the C2 ramp (about 3 mV/us) cross with different
       delays, so one delay cannot model both.
     - misses model_agreement
     - Two delays, one for each ramp, each from a comparator run on a bench ramp with that
       ramp's slope and starting overdrive.
     - model bench (``td1_<T>c_ns``, ``td2_<T>c_ns``); tests/test_model.py
   * - 8
     - The systematic residual terms were added in RSS, which hid a linear sum near 1 C.
     - margin on residual_tt
     - The budget adds them linearly, and trim quantization counts at each temperature.
     - corners bench, rows residual_tt and residual; tests/test_fit.py
   * - 9
     - CPU time of CI was not budgeted.
     - margin on CI time
     - A whole-front-end run must stay under 3 minutes of one core; faults aim at the
       short trim and offset benches.
     - whole-run CPU time and CI time in README.md
   * - 10
     - The noise bench ignored comparator noise below 1/T, which the once-only trim does
       not remove. A slow error still moves D by D(1-D) v (1/dVBE - 1/VBE1).
     - misses noise
     - The amplifier's input noise is integrated from 10 Hz to 1/T as well, weighted by
       1 - dVBE/VBE1 and added to the per-period sum.
     - noise bench prints ``slow_amplifier_uv``; tests/test_noise.py
   * - 11
     - ff, 1.26 V, 125 C, code 36: the calibration decided where CMP fell (AOUT rising
       through the Schmitt's upper threshold, 0.0095 mV at the input) and PWM mode ends t1
       and t2 where CMP rises (0.190 mV), because the pre-set left AOUT below the lower
       threshold and the DC gain there was only 1657.
     - misses residual_offset (fast)
     - The Schmitt's CMP is pulled low during each pre-set and X2 is pre-set to the second
       stage's balance level, so every trial ends in CMP rising, as t1 and t2 do. A classic
       cascode mirror and a weak second-stage NMOS restore the first stage's gain at fast:
       the DC gain across the Schmitt's window is 2.3e5 (tt), 3.8e5 (slow) and 6.2e4
       (fast). The trim and offset benches take the trip where AOUT falls through the
       Schmitt's lower threshold, which is where CMP rises, and the noise bench where CMP
       rises.
     - trim bench, row comparator_gain (every corner); offset bench, rows residual_offset
       and residual_offset_mc
   * - 12
     - ff, 1.26 V, 125 C, nodes held near their crossings: 308 pA (0.31 % of IB3) into VC1
       in t1 and 544 pA into VC2 in t2, from PMOS and NMOS switch junctions that only VC2
       carried. The 0.24 % difference lowers D by about 0.055 pp (0.35 C at 125 C).
     - margin on residual (fast)
     - Junction dummies on VC1 (SD1, SD2) match S2's and the mux's VC2 diffusions. The
       difference of the leakage averaged along each ramp is 0.036 % of IB3 at fast (slope
       bench in the sign-off run of README's Results; extracted core, other blocks schematic).
     - slope bench, row ramp_leakage_match (every corner)
   * - 13
     - With the planted SAR fault every run locks code 0 or 63, the offset bench's
       +/-2 mV sweep never crosses the trip, and the fault is caught only because the
       measurement fails.
     - a fault caught for the wrong reason
     - The offset bench sweeps +/-20 mV, the whole trim reach, in 20 uV steps and then the
       edge in 0.1 uV steps, so a search that misses prints its residual in millivolts. The
       half-MSB DAC fault was caught only at slow, and it patched a schematic that the
       drawn core replaced, so the circuit fault is now the DAC's reference diode drawn
       with 18 fingers for 9. Its patch says that tt and slow catch it and fast does not.
     - fault tests/faults/sar_keep_sense.patch on row residual_offset; fault
       tests/faults/dac_reference_double.patch on row trim_range
   * - 14
     - signoff/pending lacked the fast-corner gain, the crossing runs and the slope check.
     - open parts unlisted
     - Each open part stands in signoff/pending until it is done. The gain and slope rows
       are now rows of the project's configuration, and the crossings are recorded in
       doc/crossings.md.
     - signoff/pending, printed by CI
   * - 15
     - The trim and offset benches' .dc operating points converged only through ngspice's
       transient fallback.
     - a figure taken from an undefined state
     - Three causes were found. The pre-set switch from X2 to AOUT coupled AOUT back into X2
       in its off state and stalled Newton near the trip, so the pre-set now goes to a
       replica level. The bench's ideal 6 pF on VBE1 is the kit's MIM capacitor. At slow the
       gain of up to 1e7 left points near the trip that no continuation reached, even with
       the Schmitt's output held, so each trip is now read with AOUT held at the Schmitt's
       threshold by a bench source through 1 Mohm, where that source carries no current. The
       thresholds come from a probe Schmitt in the same deck, and the gain row divides its
       hysteresis by the input span between the trips at its two thresholds.
     - trim and offset benches at tt, slow, fast and at every crossing run without the
       transient operating point (doc/crossings.md)
   * - 16
     - The typ bench's 700 us gave exactly 8 periods at ss, 1.14 V and 125 C (41.9 us a
       period).
     - margin on function
     - 850 us, which leaves ten periods at the slowest crossing; later 800 us (row 25),
       which leaves nine or more.
     - typ bench, rows function and function_tt
   * - 17
     - The duty-cycle extractor took its threshold midway between the record's extremes
       with no hysteresis or width check: a 2 to 9 ns glitch counted as a period, a 5 ns
       overshoot moved D to 47 %, and a stuck line with 1 uV of noise passed as 86 periods.
     - wrong function figures
     - Thresholds at 0.6 and 0.4 of VDDD from the saved supply, pulses under 1 us rejected
       as glitches, a line without both edges after done rejected as stuck.
     - tests/test_pwm.py with tests/cases/overshoot.dat, glitch.dat and stuck.dat
   * - 18
     - The noise bench gave the C1 crossing the C2 band, took the node and IB3 terms from
       formulas, and printed its figure without the word estimate.
     - wrong noise figure
     - A band 1/(2 td) per crossing, .noise of the bias and sense devices in each phase,
       IB3's .noise current over both ramps, the trip where CMP rises; `make noise` says
       that the figure is an estimate.
     - noise bench at slow and 125 C, row noise; tests/test_noise.py
   * - 19
     - The comparator's input capacitance loads C1, so t2/t1 was 0.902 of the drawn ratio
       at tt and the effective m about 9.9 where 11 was planned. With 11 units the
       two-point residual at tt was 0.58 C.
     - margin on residual_tt
     - C2 has 8.5 units, tuned by sweeps of the corners bench at tt. With the drawn core
       extracted, 8.5, 9 and 9.5 units gave residuals of 0.083, 0.223 and 0.364 C. The sweep
       and the effective m are in README.md.
     - corners bench, rows residual_tt and residual; slope bench prints c_ratio
   * - 20
     - The supply bench's standard-cell logic stopped ngspice with 'timestep too small' at
       clock edges, so the supply row had no figure.
     - supply not measured
     - A command bench: the whole front end for VDDA, and the logic alone on the kit's
       transistor netlists at reltol 1e-5 for 13 whole clock cycles, its counter checked
       against the RTL at every cycle.
     - supply bench, row supply; tests/test_supply.py
   * - 21
     - ss, 1.14 V, 0 C, VDDA ramped from 0 in 10 us and every node at 0 V: VBE1 stayed near
       8 mV until 166 us, and the whole front end locked code 15 instead of 32 (D 41.20 %
       against 42.01 %, about 6 C low) with DONE raised as usual. At tt with 50 us ramps it
       locked 48. The cascode bias is self-biased (VBPC is pulled down only by MNS on VBN, and
       VBN is fed only through MC4 on VBPC), so it can rest at zero current, and every bench
       had started from an operating point.
     - blocks the function
     - A start-up path in the bias cell: MS1 (a weak mirror copy on IREF) lifts SX while IREF
       is low, MS3 (thick oxide) on SX pulls VBPC down, and MS2 (a copy of MNB) returns SX to
       ground once VBN is up. Once up it draws 2.4 to 3.6 nA and moves the bias lines by less
       than 30 uV. VBD, the trim DAC's gate line, took about 400 us on its 10 nA. With
       the new trim reference (row 22) it settles in 58 to 76 us. The settling wait is 80
       clocks, so the first pre-set comes 13.5 us or more after the last line settles, and
       ``make powerup`` (50 us ramps, reset released at 5 us) locked the settled code at
       tt, slow and fast (doc/crossings.md).
     - startup bench, row startup (every corner); ``make powerup`` (records in
       doc/crossings.md); tests/test_startup.py
   * - 22
     - The trim step was 0.14 mV at slow and 0.32 mV at fast, because every DAC unit
       carried a fixed current while the pair's gm falls with temperature. Half a step was
       0.159 mV of the 0.2 mV residual at fast, and one code 0.45 to 0.68 C.
     - misses residual_offset at fast with mismatch
     - The DAC reference follows the pair's gm: a replica of the input pair at its current
       density, 21 mV across an rppd between its inputs, its difference current into a
       136-unit diode, and a long NMOS diode at the replica's input. Step 0.136 (tt),
       0.138 (slow), 0.158 mV (fast), reach 4.30 mV or more. Over the crossings the step
       still rises with temperature, from 0.118 (ff_cold_low) to 0.185 mV (ss_hot): the
       reach falls under 4 mV at ff_cold_low and ss_bcs and the step passes 0.18 mV at
       ss_hot and ff_wcs. Open: the reference's temperature coefficient must come down.
     - trim bench, rows trim_lsb and trim_range; the crossings record (doc/crossings.md)
   * - 23
     - A trial integrates about 20 uV rms of the amplifier's noise, so a part within a few
       tens of uV of a rounding boundary locks either code at random at each power-up.
       No row saw it, because transients are noiseless.
     - reads jump by one code
     - Trials of 24 clocks, with bits 1 and 0 each decided by the majority of three trials.
       DONE stays within the 400-cycle limit at 321. The noise bench prints a trial's noise,
       the part of it common to a bit's votes, the distance from a boundary at which the
       other code falls to 1 %, and one code in C. The datasheet gives the estimate.
     - logic bench (the stand-in comparator flips single trials), reset test, noise bench
   * - 24
     - The model took V1_0, V2_0, TD1 and TD2 from the comparator run's edges, which replayed
       the whole run's phase lengths, so its t1 and t2 equalled the transistors' at every
       fitted temperature. A refit with VBE1 30 mV high, dVBE 20 % high and C1 doubled left D
       unchanged, the C2 fault never moved the model, and the 5 C sweeps ran on interpolated
       parameters that no transistor run checked.
     - model_agreement tested nothing
     - Each parameter comes from a block run that measures it: the sense block at DC, the
       ramps with the bench's own phases, the comparator on bench ramps, the core's trim
       bench. C2 in the model is the design's 8.5 units of C1. The model is also compared
       at 60 C, where no block ran, and at the corner's temperature from one temperature's
       block runs, which the C2 fault fails.
     - model bench, rows model_agreement and model_unfitted; model_corner bench, row
       model_corner and the fault c2_unit_missing_model; tests/test_model.py
   * - 25
     - One sign-off run of both configurations must stay under 100 CPU minutes, so that CI
       fits its 120 minutes on 2 cores. Whole-front-end runs stepped at most 20 ns (179 to
       187 s each), the bench clock forced time points to the end of the run after done,
       and the offset bench, run 36 times, calibrated in 20 ns steps (95 s each).
     - CI over its time limit
     - Steps of at most 100 ns, and the bench clock stops once done is up, took a clean-clone
       CI run of 15e6ab1 to 129.7 CPU minutes (the model bench and its block runs had come in since).
       Then: a digital bench clock into a digital clock pin of the front end, the typ bench
       at 200 ns and 800 us, runs that only give D at 450 us (two periods), the model's
       whole runs on a 2 MHz clock to 300 us, 400 ns steps in the offset bench, 20 ns in the
       slope bench and 50 ns in the ramps runs, three-step DC searches in the trim and offset
       benches, a shorter logic window in the supply bench, and a settling wait of 80
       clocks. D moved by at most 0.002 pp and the residual by at most 0.002 C. The
       clean-clone CI runs of the final revision took 96.7, 102.0 and 104.4 CPU minutes, as
       this machine's speed moved between them (README, CPU time); 616e89a took 73.9.
     - `make test-time`; typ, corners and ripple benches at every corner
   * - 26
     - The crossing fast and hot at low supply (ff, 1.14 V, 125 C, bcs) was not run.
     - crossing not covered
     - Added as ff_hot_low to benches/crossings.toml and `make crossings`.
     - trim, offset and slope benches at ff_hot_low (doc/crossings.md)
   * - 27
     - At ff, 125 C and 1.14 V the leakage into VC1 exceeds that into VC2 by 0.142 % of IB3
       (0.036 % at 1.26 V). The gate current of the mux's VC2 NMOS rises with VDDA, and
       with VC1 low INP floats and takes off-switch leakage that falls with VDDA. The
       junctions on the two ramps match.
     - margin on residual (fast, low supply)
     - None yet, after three recorded attempts (doc/failures.md): a copy of the VC2 NMOS on
       VC1 gave 0.41 %, a transmission gate on VC1 lost 14 % of IB3 from VC2 through its off
       NMOS, and a wider NMOS junction dummy on VC1 moved the figure by 0.002 %. The row
       stands in signoff/pending at 0.142 %.
     - slope bench, row ramp_leakage_match_low_supply (fast, 1.14 V)
   * - 28
     - The offset bench read the untrimmed offset at code 32, half a trim step above
       mid-scale.
     - reported figure off by 0.1 mV
     - The mean of the trips at codes 31 and 32.
     - offset bench, rows offset_untrimmed and offset_untrimmed_mc
   * - 29
     - The bias and drivers schematics had no estimated wire loads, which the other
       schematics have, so their lines carried no wiring capacitance in simulation.
     - optimistic settling and edges
     - Wire capacitors beside the devices: 6 in cells/bias.sch, 33 in cells/drivers.sch.
     - every whole-front-end bench (typ, startup, corners, ripple, noise, model), which
       netlists both cells
   * - 30
     - The README did not open with what the IP is, its block diagram and its results.
     - document order
     - The README opens with the IP, a block diagram and the results table; blocks, layout
       and the rest follow.
     - README.md; no bench
   * - 31
     - Reach 3.44 mV at ff, 0 C, 1.26 V, 100 nA: the replica's tail, drains and common
       mode differed from the pair's, so the step rose 31 % with temperature.
     - missed row
     - Replica biased as the pair.
     - trim_range_cold
   * - 32
     - The datasheet gave D 45 to 66 %, a step near 0.15 mV at every corner and IREF without
       its meaning; the runs give 42.0 to 60.1 % and 0.131 to 0.175 mV.
     - wrong document
     - Text from the runs.
     - doc/datasheet.py
   * - 33
     - Ripple moved D by 2.61 C at slow: the IREF pin was the mirror's gate line, held by
       the reference's 1 pF.
     - missed row
     - Common-gate NMOS from the pin, gate line decoupled to VDDA, thick-oxide start-up sense.
     - ripple_phases
   * - 34
     - With an NMOS mirror sinking IREF, the slow start-up margin was 8.1 us: only an ideal
       sink pulls the pin below VSSA, starting the mirror early.
     - missed row
     - None; datasheet and README state it.
     - no bench runs a real sink
   * - 35
     - A dummy's outer diffusion in input-pair row N2 lay 20.43 um from the NMOS ring, the
       nearest substrate tie (LU.b, 20 um); the kit deck judges each diffusion shape whole.
     - broken rule
     - Substrate tie at the left end of N2 and N3; worst 16.40 um.
     - ``make latchup`` in ``make test``; tests/test_latchup.py
