Design review
=============

The plan was reviewed once before design work, and a second list of cases came later. Each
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
     - The model will hold the code that the transistor run locked at each temperature.
     - not built yet: model bench (signoff/pending); the corners bench prints
       ``trim_code_<T>c`` for it
   * - 7
     - The C1 ramp (about 33 mV/us) and the C2 ramp (about 3 mV/us) cross with different
       delays, so one delay cannot model both.
     - misses model_agreement
     - Two delays, one for each ramp.
     - noise bench prints ``td1_us`` and ``td2_us``; model bench not built yet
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
