# Design failures

Each entry gives what failed in simulation, its cause and the fix. Where a
simulation disagreed with the hand estimates of the plan, the simulation was
followed and the change is recorded here.

## Output cascode gate out of reach at ss_cold

The plan drew Mc2 as a wide nfet_g5v0d10v5. A DC run of the output mirror at
ss_cold with 6.45 mA showed that such a cascode needs about 1.53 V on its gate
even at 6 mm of width, because of its threshold and body effect over a 0.4 V
source. The boost amplifier can't reach that from a 1.62 V rail with its output
stage saturated.

Fix: Mc2 is ten native nfet_05v0_nvt devices of W 100 um and L 1 um. The native
threshold puts the gate near 0.55 V at tt, and L 1 um keeps the substrate current
small. M1 and M2 stay nfet_g5v0d10v5. The compliance bench prints the gate
headroom (compliance.mc2_gate_headroom_v) and the substrate current at 3.6 V
(compliance.mc2_isub_ua).

## Wide trim devices did not track the unit

A first trim leg used one wide pfet_01v8 for each fraction. Its current per
micrometre of width differed from the W 1.5 um unit by several percent, because
of the narrow-width effect on the unit, so the trim steps came out uneven. The
kit's pfet_01v8 also has no model bin above L 20 um, which rules out long single
devices for the small fractions.

Fix: every trim fraction is built from unit devices, in parallel for the whole
units and as series stacks of units for 1/8, 1/4 and 1/2 of a unit.

## VRI low at one corner

With a 105 um poly leg, VRI read 0.33 to 0.36 V over the corners, under the
0.35 V that the mirror input needs at ff_hot. The leg was lengthened to 125 um.
The dump regulator's bench then read VRI at 0.406 V (tt), 0.442 V (ss_cold) and
0.367 V (ff_hot).

## Dump node pulled low after a full dump step

The first dump regulator (2 uA tail, 2 uA keep-alive, 0.17 pF Miller capacitor
behind 21 kohm, sink W 48 um) let D fall to 0.06 V at ff_hot after a step from
256 to 0 dumped units, and took 195 to 215 ns to recover. Its phase margin at 0
dumped units was 40.5 to 46.9 degrees. The 2 uA keep-alive leg was too weak to
recharge D while the sink gate swung more than 0.25 V through the Miller
capacitor.

Fix: an 8 uA keep-alive leg, a 4 uA tail, a Miller capacitor of about 0.3 pF
behind 5 kohm, 0.8 pF of MIM capacitance on D and a W 32 um sink. In the block's
own bench (tt, ss_cold, ff_hot) D now stays above 0.176 V and settles in 84 to
94 ns, and the phase margin is 56 to 65 degrees. Each regulator draws 12 uA.

## Phase margin read wrongly for the dump regulator

The stability bench first read 408 degrees for the dump regulators at code 1023,
where they carry only the keep-alive current. Cutting the sink's gate leaves the
compensation capacitor and the OTA as a local positive loop, so the opened loop
has a right-half-plane pole and its phase rises instead of falling. The margin
was counted as if the phase had fallen.

Fix: tools/stability.py counts a rising phase from +180 degrees, as the Nyquist
criterion requires for one open-loop right-half-plane pole, and its tests hold a
rising and a falling phase to the same answer.

## Transient bench cost

The decoder's gate-level netlist alone took 8 minutes for 1.8 us at tt. The
first transient timeline of 6.3 us was cut to 3.6 us with 400 ns windows, which
are long enough for every step to settle to its final level.
