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

## Output mirror rise too slow

The first output mirror settled from 0 to 255 in 230 to 370 ns in its own bench
and in 284 ns in the whole macro at tt. Its amplifiers ran at 8 uA and slewed the
3 pF gate line and the cascode gate, M2's drain fell to 0.14 V during the step,
and the large input pairs, whose bodies sit on their tails, kicked VRI by about
100 mV on every step. The slow tail of the RZ CC network added to it.

Fix: amplifiers at three times the current with a W 12 um L 1 um pair, a cascoded
PMOS load, a slew-assist diode (XSA) that lets the step current itself charge
the gate line on a rise, and RZ of about 43 kohm with CC of about 3.5 pF. In the
block's own bench the rises now take 43 to 114 ns and the falls 29 to 43 ns over
tt, ss_cold and ff_hot, and each mirror draws 123 to 141 uA. The smaller pair
doubles the random offset at IN (IN - VRI spread -5.6 to +4.9 mV over five
ff seeds, DC only).

## Gate line clamp leaked into the mirror

The first clamp against wind-up held the gate line at a replica of M1 that ran
only four times below M1's code-0 density. It carried 148 nA at tt and 179 nA at
ff_hot at code 0, 7 to 9 % of the pre-bias, and pulled IN 6.5 mV low.

Fix: a half-unit current into a replica of four M1 units, at 1/16 of M1's code-0
density, with an lvt reference device against a standard-threshold clamp. It now
carries 0.07 to 0.36 nA at code 0. The clamp holds the gate line only near 0.25 V
100 ns after a fall (0.19 V without it), because a clamp that never leaks at code
0 and still stops a 30 uA amplifier needs 0.3 to 0.4 V that the rail can't give.
The fast rise after a fall comes from XSA.

## Input loop margin at ff_hot, and the tail after a rise

The whole-core stability bench reads 38.2 degrees for the input loop of every
output mirror at ff_hot and code 0, where M1 carries only the 2 uA pre-bias
(limit 45). The same loop has 60.9 degrees at tt and 59.1 at ss_cold. The block's
own bench had read 48.5 at ff_hot, because it took the process corner without
the low resistor and capacitor corner. In the transient bench the worst rise at
ff_hot settles in 201.6 ns (limit 200).

Two mechanisms set the rise time, read from mirror 0's nodes in the ff_hot
transient:

- After a rise the gate line steps about 0.35 V. CC carries that step onto the
  node between RZ and CC, which drains back into IN through RZ with RZ x CC
  (about 150 ns). IN stays about 60 mV above VRI meanwhile, and M1's output
  conductance turns that into a 1.6 % tail.
- After a fall, with M1 off, the amplifier and CC drive the gate line down to the
  clamp (0.09 V) and IN below ground (-0.2 V). Only the 2 uA pre-bias brings IN
  back, so every rise that follows a fall starts from there.

The margin at code 0 wants a longer RZ or a larger CC. A longer RZ breaks
ss_cold, where the resistors are high, and a larger CC slows the recovery after
a fall. The attempts, each run on the block with the input mirror and the
sign-off resistor and capacitor corners, and the chosen ones on the whole core:

| Attempt | Change | Result |
|---|---|---|
| 1 | RZ 60 kohm, alone or with an nfet_01v8 W 2 to 40 um across it | margin at code 0, ff_hot, 46 to 52 degrees; rises 131 to 172 ns in the block, because the device across RZ is off while the tail lasts |
| 2 | CC to the amplifier's folded node in place of the gate line | tail gone (rises 54 to 73 ns), margin at code 256 only 41 to 56 degrees at ss_cold, and IN sits 80 mV low for over 100 ns after a fall |
| 3 | RZ 43 kohm, 45, 55, 62 um long, at ss_cold | margin at code 0 54.6, 41.7, 33.9 degrees, so a longer RZ can't be used |
| 4 | input pairs W 24 um, CC 6.7 pF (58 x 58) | whole core: stability 56.4 (tt), 55.9 (ss_cold), 54.0 (ff_hot) degrees, but settle_rise 203.5 ns at tt and 338.5 ns at ff_hot |
| 5 | attempt 4 with CC 4.6 pF (48 x 48) | whole core at ff_hot: margin 42.1 degrees, settle_rise 284 ns |
| 6 | a low-threshold gate clamp, or an nfet_g5v0d10v5 diode from the gate line to IN | gate line 0.19 V in place of 0.16 V before the rise, or IN still near -0.13 V after a fall; no gain |

The first circuit kept its earlier sizing (RZ 43 kohm, CC 3.5 pF, W 12 um
pairs), which missed both rows at ff_hot. The block bench under-predicted the
core's settling (59 ns against 184 ns for attempt 4), so the second round of
attempts was ranked on the whole core's ff_hot transient only, with the input
loop's margin from the whole-core stability bench.

| Attempt | Change | Result on the whole core |
|---|---|---|
| 7 | CC 3.5 pF from IN to the amplifier's output folding node, RZ removed | rises 76 to 108 ns, but 31.0 degrees at code 0 (37.1 at ss_cold), about 65 at codes 64, 256 and 1023 |
| 8 | attempt 7 with a 4 uA pre-bias, CC 7.2 pF, or 24 kohm in each source of the input pair | codes 0 and 1023: 41.6 and 64.9, 47.9 and 62.0, 58.0 and 70.3 degrees, so degeneration is the lever |
| 9 | attempt 7 with a fixed 24 kohm degeneration | a rise one clock after a fall overshoots 13 % and settles in 294 ns, because IN now recovers slowly (CC over the degenerated gm, about 120 ns) and M1's drain voltage carries that to the output |
| 10 | attempt 9 with a native NMOS clamp from IN, gate on VRI | the fall settles in 200 ns and the pin carries 0.26 mA at code 0, since the clamp's current is mirrored |
| 11 | attempt 9 with 3.2 pF from the gate line to the cascode gate | ringing, rises 97 to 318 ns |
| 12 | degeneration switched off by a 1/16 replica of M1 above about 16 uA | settle_rise 127 ns, 57.9 degrees at code 0 |
| 13 | attempt 12 with CC 1.8 pF and 48 kohm | settle_rise 108 ns, 55.4 degrees at code 0 at ff_hot; the boost amplifier's slew now limits the rise |
| 14 | attempt 13 with an lvt follower that lifts the cascode gate to a threshold below the gate line during a rise | rises 68 to 88 ns at ff_hot; kept |
| 15 | attempt 14 with a W 16 um slew-assist diode, with a 4 uA pre-bias, with CC 1 pF and 77 kohm, or with a 5 V diode from the gate line to IN | 108.8 ns; falls 195 to 370 ns; 52.0 degrees at code 0; 85.3 ns but about -2.5 uA of leakage into IN at code 255 when hot. None kept |

Fix (attempt 14): the input amplifier (bretrim_outmirror_inamp) brings out its
output folding node, and CC (1.8 pF) runs from IN to that node, whose voltage
does not move with the code. The Miller zero resistor is gone, so a step puts no
charge on a slow node. Each input transistor has 48 kohm in its source, which
cuts the pair's gm to about a fifth while M1 carries only the pre-bias, and two
lvt shunts bypass the resistors once a 1/16 replica of M1 carries more than one
unit. That was meant to be about code 16 on that mirror; the crossing runs
found it half done near code 8 at tt and complete by code 16 at ss_cold
(doc/crossings.md). The follower XCFW lifts the cascode gate
during a rise and is off at rest, where the cascode gate sits about 0.13 V below
the gate line. On the whole core (schematic array) the input loop reads 55.3 to
71.4 degrees at codes 0 and 1023 over the three corners, and the rises settle in
68 to 88 ns at ff_hot, 44 to 71 ns at tt and 46 to 73 ns at ss_cold.

Two effects of the new loop are left, both outside the specification's rows:

- The rises overshoot. The worst of the four rises overshoots by 10.6 % at tt,
  28.7 % at ss_cold and 9.5 % at ff_hot (transient.rise_overshoot_pct, read
  from the transient runs of the attempt-14 circuit, and 12.9, 32.6 and 9.6 %
  in the CI run with the array extracted). At ss_cold the pin peaks at
  8.4 mA for about 5 ns against 6.5 mA settled, a charge of about 10 pC. The
  cause was not isolated. A 5 V diode from the gate line to IN cut the ff_hot
  overshoot from 9.6 to 6.7 % but leaked into IN when hot (attempt 15), so no
  fix is in yet.
- The DC operating point of the whole core at ss_cold no longer converges by
  dynamic gmin stepping and falls back to true gmin stepping, which made the old
  DC compliance sweep take about 15 minutes. The transient sweeps of the dnl and
  compliance benches start from one operating point and are not slowed. The
  likely cause is the rail-to-rail SHUNT node, which was not tested.

## Settling read against a level that was still moving

The transient bench took each step's final level as the mean of the last 50 ns
of its 400 ns window. The rise from rest at ff_hot still carries a tail of about
95 ns there, so the final level read low and the settling time short: the same
waveform gives 201.6 ns by the old reading and 227.9 ns against its settled level.

Fix: benches/transient_post.py carries the means of the last three 50 ns blocks
of the window to their limit as a geometric series, so a tail slower than a fifth
of the window is judged against where it ends. A step whose blocks still grow, or
whose tail is slower than 475 ns, reads its whole window. The bench now also
prints the rise's overshoot (transient.rise_overshoot_pct) and the slowest tail
(transient.settle_tail_max_ns). Its tests hold a two-exponential rise with a
150 ns tail in a 400 ns window to 150 ns x ln 5.

## dnl bench cost

The dnl bench ran 37 cold operating points a sample, each with gmin stepping, so
30 samples took about 12,500 CPU s, three quarters of the whole run.

- A `.dc` sweep over a code index did not help. Under the `ngbehavior=hsa`
  setting that sign-off's .spiceinit carries, ngspice starts every `.dc` point
  cold (five gmin steppings for five points, 92.7 s).
- With that setting undone in a test deck, Newton still did not converge from
  the neighbouring point, even for 1 nV steps and itl2 up to 2000. The cause was
  not found.
- A transient through the codes with the trapezoidal rule and holds of 1 to
  40 us left the pin up to 0.2 LSB off, with a slow ringing of about 0.03 LSB.
- `.option bypass=1` gave a wrong operating point (0.118 A at code 31).

Fix: the codes are swept as one transient that holds each code for 2 ms, with
Gear integration and KLU. The switch levels come from tables of a sweep index
that tools/gen_dnl_codes.py writes from tools/mapping.py (benches/dnl_codes.inc).
dnl_post.py reads each code at the end of its hold and fails if the pin still
moves by more than 1e-3 LSB in the last quarter of the hold. At tt, seed 1, the
37 currents agree with the cold operating points within 4e-9 LSB, and a sample
takes 52 CPU s in place of 437 s. The compliance bench's DC sweep of the pin had
the same cause and is now a transient of 50 mV holds (40 s in place of 325 to
519 s a corner), with fs_shift_pct unchanged to 4e-5 %.

The PMOS stack margin is now read from node voltages that survive extraction:
the array's group nodes (xdut.xar.ns1 and so on, labelled in the layout), the
switch sources and VDD, against the saturation voltage of the input mirror's unit
XU0 and cascode XCR, which stay schematic. XCR runs at 0.94 V of drain-source
voltage against about 0.29 V in the array, so its vdsat is corrected by the
difference of the two drain voltages. Without that the margin read 20 mV high at
ss_cold. The margin now covers all 22 groups at all 37 codes, where it covered
segment 15 at codes 0 and 1023, so its worst case moved to the bit-0 cascode.

## Unit array layout

The first DRC run of the drawn array failed rule psdm.1 (p+ implant spacing
0.38 um) at 544 places, because the implants of facing unit rows were 0.15 um
apart across the drain gap. Each unit's implant now extends by half the gap, so
facing implants merge. The first picture of the array was square with the array
small in the middle, because the view kept the default window's aspect. It is
now saved with the cell's bounding box at the cell's aspect.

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

## Model INL over the stretch goal

The model bench's ten mismatch samples at each sign-off corner give a worst
|INL| over all codes of 7.8 LSB at tt, 9.0 LSB at ss_cold and 6.5 LSB at ff_hot,
against the specification's stretch goal of 1 LSB, while DNL stays under
0.25 LSB (`make inl` at commit 0d07402, extracted array, doc/inl.md). The cause is the spread of the four output
mirrors' ratios: each ratio has a sigma of 1.3 to 1.7 % (sample 7 reads 24.69 to
25.86), and a mirror whose ratio is 1.5 % off moves each of its 256 codes by up
to about 4 LSB against the line through the ends. With the four ratios of samples 2 and 7
set to their mean and everything else kept, the model's INL falls to 0.15 and
0.21 LSB, and equal pre-biases change nothing.

Meeting 1 LSB would need mirror ratios that match about five times better, that
is about 25 times the gate area of M1 and M2, which would move the input loop's
poles and the rise time. The stretch goal gates nothing, so the mirrors were
left as they are. Mirror handoff keeps the DAC monotonic whatever the ratios
are, which the dnl and handoff_step rows show on the transistors.

## Output mirror ratio matching

We looked for a way to bring the model's INL under 1 LSB by matching the output
mirrors better. These runs were made from commit a008700 with `signoff sim` on
copies of the output mirror. They used the array's schematic, because no drawn
array was built for them, so their samples are other draws than those of doc/inl.md. As
designed, the model bench at tt with ten samples gives a ratio sigma of 1.65 % and
a worst INL of 7.30 LSB.

To split the ratio error we ran a deck of its own at tt with ten samples: the
input mirror at TRIM 16 and four copies each of three mirror variants, so every
variant has 40 draws. Each mirror was fed 128 and 256 uA with the pin at 1.5 V,
and its ratio is the slope between the two points.

| Variant | Ratio sigma |
|---|---|
| As designed | 1.03 % |
| M2's drain forced to IN's voltage by a bench source, no cascode | 1.27 % |
| As above, with M1 of four units fed four times the current (ratio 6.25) | 0.69 % |

IN sits 5.4 mV (sigma) from VRI and M2's drain 5.4 mV, so the drain of M2 is
6.8 mV (sigma) away from IN. At L 0.5 the M2 group's current rises by 0.66 % per
10 mV of drain, which makes the two amplifiers' share of the ratio error only
0.44 %. Taking it out of the as-designed draws by calculation leaves 1.10 %. The
two forced-drain variants fit a sigma of about 1.24 % for one W 64 L 0.5 device,
and M1 alone carries almost all of the error, since the 25 units of M2 add only
1/25 of its variance. With 40 draws each sigma is known to about 11 %. The model
bench reads 1.65 % on its own 40 draws of the same mirror, a larger gap than the
statistics explain that was not run down, so these figures are taken as shares
rather than absolute values. Smaller amplifier offsets
were not tried as an attempt, because removing them entirely changes the ratio
sigma by a few percent of itself.

The attempts below changed a copy of spice/bretrim_outmirror.sp. Each was
measured with the model bench at tt with ten samples (`signoff sim ... model
--corner tt --samples 10`), and the stability bench was run at tt for attempts 2
and 3. The gain switch replica (XGR) and the clamp replica were scaled with M1 in
every attempt. Gate area counts M1 and M2 only. The gate-line
capacitance scales with it, about 2.5 pF as designed from the oxide
capacitance (an estimate, not an extraction).

| Attempt | M1 and M2 | Gate area (um2) | Ratio sigma | Worst INL of ten (LSB) | Median INL (LSB) | Stability at tt |
|---|---|---|---|---|---|---|
| As designed | 1 and 25 units, W 64 L 0.5 | 832 | 1.65 % | 7.30 | 4.90 | 55.4 deg or more (sign-off run of b12d103, worst corner) |
| 1 | 4 and 100 units, W 64 L 0.5 | 3,328 | 1.40 % | 8.00 | 4.79 | not run |
| 2 | 1 and 25 units, W 128 L 1 | 3,328 | 0.73 % | 3.26 | 2.32 | 35.8 deg, input loop at code 0 |
| 3 | 1 and 25 units, W 256 L 2 | 13,312 | 0.33 % | 1.56 | 1.06 | 18.2 deg, input loop at code 0 |

Attempt 1 hardly helps. M1 then runs at a quarter of its current density and
likely at about half its overdrive, which doubles the weight of a threshold error
and cancels the larger area.

Attempts 2 and 3 keep W/L and the current density of every device, so the gate
voltage and the headroom at M2's drain should stay as designed. They were not
measured, but the figures of the model bench barely move (full scale 25.84
against 25.85 mA, code 0 at 176 against 178 uA, output conductance 352 against
362 ppm/V). The ratio sigma falls as the square root of the gate area or
slightly faster. Attempt 3 meets 1 LSB at five samples of ten, but its gate line
carries about 40 pF, and the input loop at code 0, which has only M1's
transconductance against the gate line, falls to 18.2 degrees of phase margin at
tt against the limit of 45 degrees. Attempt 2, with four times the gate area of
today, already falls to 35.8 degrees there.

None of the attempts was kept. Every sample at 1 LSB would need a ratio sigma of
about 0.2 %, that is about 2.7 times the gate area of attempt 3, or some 40 times
the present M1 and M2. Its 36,000 um2 of gate alone is as large as the drawn unit
array (35,865 um2). It would also need a new compensation of the input loop and
of the rise time against a gate line of 100 pF or more, and a whole new sign-off run.
The stretch goal gates nothing, and mirror handoff keeps the DAC monotonic
whatever the ratios are.

## Model agreement at the ends of the trim range

The model's largest error against the whole core is at TRIM 31. In the model
bench's first runs (commit 26076dc, one run a corner) the core gave 0.26 to
0.31 % less current there than the trim law 128/(144 - TRIM) predicts from the
block parameters at TRIM 16, and at most 0.10 % at TRIM 16 and 0. The sign-off
run of b12d103 reads 0.28 to 0.32 % as the worst of the three trims at each
corner. At ff_hot that worst is at TRIM 31, with at most 0.13 % at TRIM 16 and 0. The likely cause, not checked by a run of its own, is that the series
stacks which build 1/8, 1/4 and 1/2 of a unit pass slightly less than their
share, so the diode keeps a little more than the law counts. The error is well
inside the 1 % limit, so the law was kept as the circuit is designed.

## PMOS stack margin at 1.62 V

The plan gives every unit, cascode and switch of the PMOS stack at least 0.05 V
of saturation margin (R3). The dnl bench read -0.014 and 0.015 V at the crossing
ss_hot (ss, 1.62 V, 85 C, two samples), and the CI run read 0.026 V at ss_cold
(sample 10). The dnl and handoff rows were met at both.

Node voltages from the dnl bench, with VCP, VRI and the dump nodes saved as well,
show that the cascode limits at both ss corners and the unit never does:

| Corner, sample | VCP | ND | Group source | Switch source | Unit margin | Cascode margin |
|---|---|---|---|---|---|---|
| ss_hot, 2 | 0.215 V | 0.996 V | 1.041 V | 0.747 V | 0.185 V | -0.014 V (bit 1) |
| ss_hot, 1 | 0.226 V | 1.017 V | 1.040 V | 0.740 V | 0.187 V | 0.015 V (bit 1) |
| ss_cold, 2 | 0.189 V | 1.092 V | 1.111 V | 0.851 V | 0.177 V | 0.054 V (bit 3) |
| tt, 2 | 0.412 V | 1.178 V | 1.172 V | 0.710 V | 0.260 V | 0.231 V (bit 3) |
| ff_hot, 1 | 0.710 V | 1.329 V | 1.318 V | 0.576 V | 0.283 V | 0.430 V (bit 2) |

- The switch's gate is at ground when it is on, so its source sits at its own
  Vsg: 0.72 to 0.75 V at ss_hot and 0.84 to 0.85 V at ss_cold at the segment's
  density. With about 0.22 V across it, the switch is near triode at ss_hot,
  and its source follows its drain. In sample 2, D3 and IN3 sit at 0.52 V against
  a VRI of 0.48 V at code 0, which costs the groups of mirrors 2 and 3 about
  20 mV.
- What is left between VDD and the switch source, less both saturation voltages,
  is 0.17 V at ss_hot and 0.23 V at ss_cold.
- VCP is VDD less the Vsg of XDC (W 0.5 L 4), 1.39 to 1.43 V at both ss
  corners, so VCP stayed near 0.2 V at 1.62 V. XNC was in triode there and sank
  about 2.7 uA (nominal run). The group sources sat one cascode Vsg above VCP,
  near 1.04 V, which gave the unit nearly all of the headroom. At ff_hot VCP
  rises with the supply, so the cascodes there hold 0.4 V.

Fix: XDC is W 1.5 L 8, 1.5 times the old W/L and six times its area, so VCP
mismatch shrinks too. In a nominal run of the input mirror with one segment's
stack, VCP rises by 0.09 to 0.13 V over the three corners, each unit keeps
0.42 V (ss_cold) to 0.56 V (ff_hot) of Vsd, and XNC sinks 3.1 uA. That run gave
0.115 and 0.093 V (unit, cascode) at ss_hot and 0.099 and 0.145 V at ss_cold,
the best balance of five sizes from W 0.5 L 4 to W 2 L 8. The drawn array and the
switch row are unchanged. With the array extracted and two mismatch samples
(`signoff sim` of dnl at commit bf0229d):

| Corner | PMOS margin before | After | dnl after | handoff_step after |
|---|---|---|---|---|
| ss_hot (crossing) | -0.014 V | 0.069 V (bit-1 cascode) | 0.149 LSB | 0.888 LSB |
| ss_cold | 0.054 V | 0.092 V (segment-13 unit) | 0.194 LSB | 0.852 LSB |
| tt | 0.231 V | 0.137 V (segment-13 unit) | 0.164 LSB | 0.875 LSB |
| ff_hot | 0.283 V | 0.179 V (segment-13 unit) | 0.144 LSB | 0.891 LSB |
| ff_hot_low_supply (crossing) | 0.068 V | 0.157 V | 0.148 LSB | 0.888 LSB |
| ss_cold_low_rc (crossing) | 0.060 V | 0.093 V | 0.192 LSB | 0.854 LSB |

The figures before are from the same two samples, except at the two crossings on
the last lines, which come from doc/crossings.md. Side effects:

- The worst sample's dnl rises by 0.009 to 0.026 LSB (0.168 to 0.194 LSB at
  ss_cold, sample 1). The likely cause is that the unit now runs nearer its knee,
  where the spread of the group source voltages moves its current more.
- The array's own row segment_error reads 0.192 LSB at tt over ten samples
  (limit 0.25), against 0.186 LSB in the CI run.
- fs_trimmed reads -0.29 % at ss_cold and 0.47 % at ff_hot (0.46 % in the CI
  run).

Compliance, the transient and stability were not rerun, because the change
moves only the cascodes' gate bias, not the switch row or the output mirrors.
Ten samples were not run at any corner. Wider switches were tried only in the
nominal stack run, where switches of twice the width lowered the switch source by
80 mV at ss_hot, but they would double the drain capacitance on IN, which is
inside the output mirror's input loop.

## Bench run times

Span of each run's files in the sign-off run of `.ci/run` on a clean clone of
commit b12d103 (2026-12-23, 8 cores, up to eight simulations at once, one
thread each), with the array extracted. For dnl and the model the time is the
slowest of the samples.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| dnl (10 samples a corner) | 64 s | 61 s | 56 s |
| compliance | 43 s | 65 s | 41 s |
| transient | 338 s | 350 s | 346 s |
| stability | 404 s | 699 s | 369 s |
| trim | 63 s | 87 s | 71 s |
| model, without mismatch | 26 s | 50 s | 28 s |
| model (10 samples at tt) | 15 s | not run | not run |
| wiring | 441 s | not run | not run |
| flow (no corner) | 64 s | | |

The rows took 965 s and the four planted faults 493 s; the array's own
configuration took under a minute. The whole of `.ci/run` took 1487 s, against
1749 s for the run of fe7d488 before the model and the flow were added, and
2508 to 2801 s for the first circuit, where dnl alone took 351 to 483 s a
sample. The model bench takes about 40 CPU s a run without mismatch and 15 s a
sample, where it skips the whole core (its blocks and the core draw their
mismatch apart). Stability at ss_cold is still the longest single run.
