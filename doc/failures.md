# Design failures

Each entry is a failure met while building the front end, with its cause and the fix.

## Bias cell would not find its operating point
Cause: the reference branch was drawn with a zero-ohm resistor between IREF and the mirror
gate line, and ngspice's operating point stalled on it.
Fix: IREF is the mirror gate line itself, so the amplifier takes VBP from the IREF net.

## NMOS trim DAC units at fast and 125 C
Cause: the first DAC used NMOS units of about 1 nA from a wide NMOS reference diode. At ff
and 125 C the long-channel NMOS threshold is so low that the reference sat at 44 mV,
below four thermal voltages, and a unit with its gate at 0 V still carried 0.7 nA. The
unit current rose by half and one LSB grew to 0.4 mV, twice the residual limit.
Fix: PMOS units (0.3/80 um), whose threshold stays above 0.25 V, fed from a reference of
nine units carrying 10 nA. The 10 nA comes from counted units (one mirror unit into a
diode of ten NMOS units, one of which is copied), so no ratio rests on W/L alone. The
unit now carries 1.10 nA within 1 % from ss at 0 C to ff at 125 C in a bias-only run.

## Second stage tripped where the mirror cascode had no headroom
Cause: the second-stage NMOS (2/10 um) tripped with X2 at 0.2 V at ff and 125 C, below
what the low-voltage cascode mirror needs, so the first stage's gain fell to about 26 and
a systematic offset of 1.4 mV appeared.
Fix: the second stage is sized as the mirror device (1/10 um) with a 0.2 uA load, so X2
trips near X1. The systematic offset at fast is still about 1.2 mV and is trimmed out;
the first stage's gain at fast and 125 C stays low and is a task for the corners work.

## Pre-set switch leaking into the high-impedance node
Cause: a thin-oxide 0.3/0.13 um NMOS between X2 and AOUT, off with its gate at 0 V, is
well inside its subthreshold region at ff and 125 C.
Fix: a thick-oxide NMOS (0.5/0.5 um).

## Crossing delay of 2.6 us on the C2 ramp
Cause: 0.5 pF on the first stage's output made the C2 crossing slow and moved D by
about 2 pp at 27 C.
Fix: 0.12 pF, which gives a delay near the noise plan's value.

## Transient stopped at a comparator edge
Cause: the Schmitt trigger's regeneration, with only a few fF on its inner nodes, stopped
ngspice with 'timestep too small' in some whole-front-end runs (0 C, slow and fast
corners). The message named Q1, which was not the cause.
Fix: 0.5 um wide, 2 um long devices, a 6 fF MIM capacitor on each inner node and 10 fF of
logic input and wire load on CMP. The snap now takes a few ns, which nothing in the
front end notices, and the three runs that had failed completed.

## .dc sweeps stopped at the Schmitt snap
Cause: in the trim and offset benches the Schmitt trigger flips inside the sweep, and
Newton's method ran out of iterations there (and at the first operating point).
Fix: a node set of CMP low and AOUT high for the first point, and itl1 = itl2 = 500.

## Triangle trip points in the offset bench
Cause: the comparator integrates its input, so a slow triangle crossed 100 us late and
the falling crossing fell outside the run.
Fix: the offset is the trip point of a .dc sweep at the locked code, with the logic's
outputs held by 10 ohm bench sources after calibration.

## Noise analysis aborted
Cause: the .noise input source had no AC magnitude.
Fix: the swept source in the trim bench carries `ac 1`.

## Standard-cell logic stops ngspice
Cause: the synthesised logic on the kit's transistor netlists stops ngspice with 'timestep
too small' at clock edges, alone as well as in the whole front end, for every setting
tried (reltol, trtol, chgtol, itl4, gmin, rshunt, cshunt, trap, Gear order 1). A plain
chain of the kit's flip-flops fails the same way. In a scratch copy of the models,
switching off the PSP gate-current term (swigate = 0) removed the failure, but reltol 1e-4
then gave wrong logic, and reltol 1e-5 took 25 minutes for 350 us. The sign-off runs load
the kit's models as installed, so neither is open to the supply bench.
Fix: none yet, so the supply row is open. The analog part alone is measured by the typ
bench, and the scratch run gave 0.67 uA for the logic during calibration.
