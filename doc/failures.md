# Design failures

Each entry is a failure met while building the front end, with its cause and the fix.

## Bias cell would not find its operating point
Cause: the reference branch was drawn with a zero-ohm resistor between IREF and the mirror
gate line, and ngspice's operating point stalled on it.
Fix: IREF is the mirror gate line itself, so the amplifier takes VBP from the IREF net.

## Trim DAC reference collapsed at 125 C
Cause: a wide NMOS diode (W/L 17) carrying 100 nA to set about 1 nA per unit sat near
0 V gate-source at 125 C, where its own subthreshold leakage set the unit current (7 nA
instead of 1 nA).
Fix: the units are long and narrow (0.3/80 um) and the reference is 110 of them in
parallel, so the gate stays 80 mV or more above ground at 125 C.

## Crossing delay of 2.6 us on the C2 ramp
Cause: 0.5 pF on the first stage's output made the C2 crossing slow and moved D by
about 2 pp at 27 C.
Fix: 0.12 pF, which gives a delay near the noise plan's value.

## Transient stopped at a comparator edge
Cause: with nothing but the bridge on CMP, the Schmitt trigger's regeneration stopped
ngspice with 'timestep too small' (0 C, at 545 us). The message named Q1, which was not
the cause: the run failed the same way with Q1 replaced by a resistor in a shorter test.
Fix: CMP carries the logic's input and wire load (10 fF) in the d_cosim wrapper, as the
standard cells do in the transistor-level logic.

## Triangle trip points in the offset bench
Cause: the comparator integrates its input, so a slow triangle crossed 100 us late and
the falling crossing fell outside the run.
Fix: the offset is the trip point of a .dc sweep at the locked code, with the logic's
outputs held by 10 ohm bench sources after calibration.
