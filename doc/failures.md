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

## Rise overshoot

The sign-off run of b12d103 read the worst rise from code 0 to 255 at 12.9 %
(tt), 32.6 % (ss_cold) and 9.6 % (ff_hot) over its settled level, on -i(VLED).
That current is the pin's, and it also charges the LED model's 50 pF, which
makes no light. The transient bench now writes the LED junction's own current
as well, and rise_overshoot judges that one (transient.rise_overshoot_pct, the
worst of the four rises). The pin's figure is printed beside it
(transient.pin_overshoot_pct). The two differ by under 1 % of the step in
every run below, because the pin's voltage is nearly flat at the peak.

We first measured the circuit as it stood after the mirror trim, with XRT
(about 2.45 kohm) between M1's gate line (gate) and M2's (gate2) and the input
amplifier driving gate. `signoff sim signoff/bretrim.toml transient --corner
ss_cold` on the outmirror of 7a053b6 with the benches of e5a1532 read 14.7 %
(junction) and 14.7 % (pin), rises of 102.8 to 114.5 ns, and falls that never
settled (400 ns, see below). Mirror 0's nodes on the rise from rest:

| Time after the edge (ns) | Junction (mA) | Pin (V) | IN (V) | gate (V) | gate2 (V) | Cascode gate (V) | M2 drain (V) |
|---|---|---|---|---|---|---|---|
| 0 | 0.17 | 1.084 | 0.455 | 0.7874 | 0.7874 | 0.682 | 0.444 |
| 10 | 0.20 | 1.075 | 1.375 | 0.9521 | 0.8726 | 0.661 | 0.380 |
| 22 | 2.46 | 0.931 | 0.885 | 1.0810 | 1.0007 | 0.631 | 0.258 |
| 31 | 5.54 | 0.876 | 0.581 | 1.0434 | 1.0413 | 0.709 | 0.277 |
| 40 | 6.87 | 0.859 | 0.543 | 1.0438 | 1.0528 | 0.821 | 0.351 |
| 49 | 7.31 | 0.854 | 0.507 | 1.0443 | 1.0538 | 0.908 | 0.417 |
| 64 | 7.00 | 0.858 | 0.471 | 1.0440 | 1.0475 | 0.957 | 0.463 |
| 350 | 6.57 | 0.863 | 0.447 | 1.0436 | 1.0435 | 0.925 | 0.444 |

The input loop has settled gate by 31 ns. The peak comes 20 ns later, when
gate2 sits 10 mV above gate and above its own final level, with no current
asked of XRT by the trim. The cascode gate has to rise by 0.25 V with the
current, and the boost amplifier slews it over about 50 ns, so M2's drain dips
from 0.444 to 0.246 V and then recovers at about 8 mV/ns. The recovery drives
about 4 uA through the gate-drain capacitance of the 25 M2 units into gate2,
which only XRT holds, and 10 mV on gate2 is 11 to 12 % of M2's current at
ss_cold. XCFW, the lvt follower from gate that was meant to lift the cascode
gate, carried under 0.1 uA in that run, because its threshold with body effect
is above the 0.4 V between gate and the cascode gate. The slew-assist diode XSA
carried under 1 uA too, because IN stops about 0.16 V below VDD at ss_cold.

A second cause shows whenever the amplifier drives M2's gates directly, as it
did before the trim, and most likely made most of the 32.6 % then (attempt 1
below brings it back). IN runs up by about 1 V while the amplifier slews the
gate line, and once M1's current passes the input current, IN needs about 10 ns
to come back through CC while the amplifier keeps pushing the line up. With
M2 behind XRT, the overshoot of M1's light line (37 mV for a few ns at 22 ns in
the table) reaches M2 filtered.

Block runs of one mirror (an ideal 255 uA step into IN with the VDD headroom of
the array, the input mirror and a dump regulator; not kept) matched the core
within 2 % of the step on the first cause, and missed the second.

| Attempt | Change | Result |
|---|---|---|
| 0 | none (7a053b6) | block runs at ss_cold, tt, ff_hot: 9.7, 9.8, 7.3 % |
| 1 | amplifier output on gate2, M1 behind XRT | block runs under 1 %, but the core at ss_cold (e5a1532 with this change, transient bench) read 37.9 % with rises of 47 to 72 ns: the second cause, since the amplifier now slews M2's gates |
| 2 | 1.5 to 5 pF across XRT | block runs: 4.1, 5.7, 5.1 % (1.5 pF) to 0.2, 0.1, 1.2 % (5 pF); not run on the core, because it also puts M2's gates on the amplifier's output, as in attempt 1 |
| 3 | boost amplifier at twice its currents, XRL halved | block runs: 5.6, 8.0, 8.1 %, worse at ff_hot; the boost loop already has the least margin at tt (58.0 deg at code 1023) |
| 4 | XCFW from IN instead of gate, lvt W 20 | block runs: 7.1, 3.6, 1.7 %; W 40 gave 7.1, 3.4, 1.6 %; kept at W 20 |

Fix (attempt 4): XCFW takes its gate from IN, which runs up by about 1 V for
20 to 30 ns on every rise, and lifts the cascode gate while the input loop
slews. At rest IN sits at VRI, below the cascode gate, so XCFW is off at both
codes that the stability bench probes and adds no load to either loop. In the
ss_cold run of a397d05 (`signoff sim signoff/bretrim.toml transient --corner
ss_cold`) XCFW carries 10 to 24 uA on a rise, M2's drain dips to 0.272 V in
place of 0.244 V (0.277 in place of 0.214 V one clock after a fall), and gate2
peaks 8.7 mV over its final level in place of 10.7 mV. It is a partial cure:
the boost amplifier still slews most of the cascode gate's swing, and ss_cold
keeps under half a point of margin.

Runs of a397d05, `signoff sim signoff/bretrim.toml transient --corner C`, with
the array extracted and the other blocks from their schematics:

| Corner | rise_overshoot, junction (%) | Pin (%) | Rises (ns) | Falls (ns) | Core power (mW) |
|---|---|---|---|---|---|
| tt | 4.44 | 4.44 | 79.0 to 84.4 | 400 | 3.04 |
| ss_cold | 9.55 | 9.55 | 99.4 to 109.0 | 400 | 2.83 |
| ff_hot | 3.17 | 3.16 | 63.7 to 92.9 | 41.6 to 41.8 | 3.26 |

The same bench on the outmirror of 7a053b6 read 14.76 % with rises of 112.2 to
121.7 ns at tt (3.04 mW), 14.75 % with 102.8 to 114.5 ns at ss_cold, and
11.72 % with 89.4 to 121.8 ns at ff_hot, where the falls read 41.5 to 41.7 ns.
XCFW carries no current at rest. On a397d05 the compliance bench at ss_cold
reads 0.105 % and a cascode gate headroom of 0.687 V (0.69 V in the sign-off
run of b12d103), and the stability bench at ff_hot reads 58.8 deg at least
(input loop at code 0). Stability at tt and ss_cold was not rerun after the fix.

The falls at tt and ss_cold read 400 ns in the runs of 7a053b6 as well as of
a397d05 (35.4 ns at the worst corner in the sign-off run of b12d103), although
the pin stays inside the band from about 20 ns on. After a fall IN undershoots
VRI by 0.17 to 0.23 V and only the 2 uA pre-bias brings it back, so mirror 0
carries almost none of its 44 uA of pre-bias current (0.7 % of the step) until
about 200 ns after the edge. Its recovery then falls in the last three 50 ns
blocks of the window, which grow by more than a tenth of the band, and the
bench finds no settled level. In attempt 1 the same recovery starts after the
window ends, and the falls read 20 ns. This is not mended here.

### On the merged circuit

The runs above used XRT on M2's side. XRT then moved to M1's side for the input
loop's margin (see "Trim resistor on M2's side of the gate line"), which puts
M2's gates on the amplifier's output as attempt 1 did, and the second cause came
back. The whole core with XRT on M1's side and XCFW from IN (the transient
bench, `signoff sim signoff/bretrim.toml transient --corner C` at the merge of
a397d05, commit c921661) reads:

| Corner | rise_overshoot (%) | Rises (ns) | Falls (ns) |
|---|---|---|---|
| tt | 45.9 | 87.6 | 26.0 |
| ss_cold | 50.3 | 86.8 | 20.9 |
| ff_hot | 26.5 | 86.2 | 35.6 |

In the ss_cold run IN runs up to 1.45 V over the 20 ns that the amplifier takes
to lift the gate line, and the gate line then peaks 55 mV over its final
1.043 V while M1 takes the charge on IN back, so M1 and M2 carry 1.77 times
their final current for about 5 ns. Two more attempts on the whole core:

| Attempt | Change | Result |
|---|---|---|
| 5 | XCFW back on the gate line (lvt W 10), XRT on M1's side | 16.8 % at tt and 37.5 % at ss_cold; at ff_hot the rise creeps by 11 uA over its last 250 ns and settle_rise reads 400 ns |
| 6 | attempt 5 with a second 2.45 kohm resistor between the gate line and M2's gates, carrying no trim current | 15.7 % at ss_cold, but the falls read 400 ns as above and the input loop 48.8 degrees at ss_cold |

We kept XRT on M1's side with XCFW from IN, the only one of these circuits that
meets every row of the specification at the three corners. rise_overshoot was
then not met and stood in signoff/pending until attempt 7. The lever left was
IN's excursion on a rise, which the slew-assist diode XSA does not catch at
ss_cold (it carries under 1 uA there), and a filter on M2's gates that neither
costs the input loop its margin nor leaves mirror 0's pre-bias to recover after
a fall.

### Attempt 7: a filter on M2's gates

We read the cause again from mirror 0's nodes in the ss_cold run of d4f10a3
(`signoff sim signoff/bretrim.toml transient --corner ss_cold`, 50.3 %). The gate
line slews at about 10 mV/ns and passes its final 1.044 V about 24 ns after the
edge, while IN still sits near 1.3 V. CC drags the amplifier's folding node up
with IN to about 1.0 V, where the output cascode of the amplifier is cut off, so
the amplifier keeps slewing until IN and the folding node are both back down.
The gate line goes on for about 8 ns and peaks 42 to 56 mV over its final level,
and M2 follows it at once. Any device that empties IN into the gate line on a
rise has to block the 0.35 to 0.6 V by which the gate line sits above IN at
rest, so it can only conduct once IN is a threshold above the gate line, and IN
is then still far from VRI when M1 catches up.

The circuits were ranked on a shorter deck of the core alone, not kept: the
same blocks and extracted array, the switch controls driven by sources in place
of the decoder, a rise from rest, a fall and a rise one clock after it, with the
settling and overshoot functions of benches/transient_post.py. On d4f10a3 it
reads 46.3 and 49.6 % at ss_cold against 50.3 % in the transient bench. The
resistances are the ss_cold values. The loop margins were taken at ss_cold and
code 1023 from the decks of tools/stability.py, where d4f10a3 reads 54.3
degrees.

| Change | rise_overshoot (%) | Slowest rise (ns) | Fall (ns) | Input loop at code 1023 (deg) |
|---|---|---|---|---|
| none (d4f10a3) | 49.6 | 84.8 | not run | 54.3 |
| lvt PMOS clamp from IN to VSS, gate on VRI, W 10 | 33.8 | 73.6 | not run | not run |
| 1.6 kohm between the gate line and M2's gates | 11.1 | 99.1 | 400 | not run |
| 2.7 kohm | 10.2 | 108.3 | 400 | not run |
| 5.3 kohm | 6.3 | 99.1 | 400 | 30.0 |
| 2.7 kohm, 2 pF on the gate line | 8.1 | 121.8 | 39.8 | 58.5 |
| 3.2 kohm, 2 pF | 7.4 | 124.3 | 41.5 | not run |
| 3.7 kohm, 2 pF | 6.8 | 123.9 | 43.0 | not run |
| 4.3 kohm, 2 pF | 6.1 | 105.0 | 44.6 | 52.2 |
| 4.3 kohm, 2 pF, XCFW removed | 8.2 | 129.2 | 44.4 | not run |

- The clamp caught little of IN (1.42 V at the peak) and kicked VRI by 15 mV,
  which all four mirrors share.
- A filter alone hides M2's gates from the amplifier near the loop's crossover,
  which is attempt 6's loss of margin. The lighter gate line also falls faster,
  so IN undershoots only to 0.27 to 0.30 V in place of 0.19 V. Mirror 0's
  pre-bias then recovers inside the last 150 ns of the fall window, and the
  bench finds no settled level, as in attempt 6.
- A MIM capacitor on the gate line, about as large as M2's gates, gives the
  amplifier its old load at the crossover and the gate line its old fall. It
  adds about two thirds to the charge that the amplifier slews on a rise, which
  lowers the gate line's overshoot too (38 in place of 56 mV).
- Below about 4 kohm the rise one clock after a fall dips 67 to 99 uA under its
  settled level near 120 ns, out of the 1 % band. A larger resistor slows the
  ff_hot rise instead. M2's drain dips while the cascode gate catches up, and
  its recovery couples through M2's gate-drain capacitance into gate2, which
  holds a 4 % bump there (103, 109 and 115 ns at the ff_hot values of 2.7, 3.1
  and 3.6 kohm).
- XCFW still pays off with the filter, although the boost amplifier partly
  undoes its early lift before M2's delayed current arrives. Halving it or
  feeding it from a 20 uA source moved the ff_hot rise by 1 to 2 ns.

Fix: XRF (res_high_po_0p35, L 3 um, about 4 kohm) between the gate line and
M2's 25 gates (gate2), and XCG (MIM 30 x 30 um, about 1.8 pF) from the gate line
to VSS. Neither carries DC current, so the operating point, the ratio, the
headroom and the power stay as they were. Runs of commit 1c9ed01, with the
array extracted and the other blocks from their schematics:

| Corner | rise_overshoot (%) | Pin (%) | Rises (ns) | Falls (ns) | Core power (mW) | fs_error_pct |
|---|---|---|---|---|---|---|
| tt | 4.86 | 4.84 | 104.1 to 111.7 | 52.2 to 52.7 | 3.04 | 2.26 |
| ss_cold | 6.11 | 6.09 | 79.5 to 107.8 | 45.1 to 45.3 | 2.84 | 3.65 |
| ff_hot | 4.59 | 4.56 | 112.8 to 118.0 | 71.6 to 72.7 | 3.26 | 2.01 |

The transient rows come from `signoff sim signoff/bretrim.toml transient --corner
C -j 1`. The stability rows come from `python3 tools/stability.py --jobs 1` with
the variables that sign-off sets for a command bench, and with the header and
netlist of the transient run at the same corner:

| Corner | Least margin (deg) | Input loop, code 0 / 1023 (deg) | Boost loop, code 0 / 1023 (deg) | Dump regulator, code 0 / 1023 (deg) |
|---|---|---|---|---|
| ss_cold | 52.24 | 62.37 / 52.24 | 62.82 / 61.27 | 59.12 / 63.24 |
| ff_hot | 50.80 | 50.80 / 69.80 | 65.80 / 59.32 | 67.33 / 60.82 |

- The rises now take 20 to 32 ns longer than on d4f10a3, because M2 follows the
  gate line with a lag of about 10 ns and XCG slows the slew. The slowest rise
  is 118.0 ns, at ff_hot two clocks after a fall.
- fs_error_pct reads 0.36 % higher at ss_cold than on d4f10a3 (3.65 against
  3.29 %), because the step to full scale, which all four filters slow, still
  moves at the end of its window at the 0.69 V pin. The end of that window was
  not settled on d4f10a3 either.
- The input loop loses 2 degrees at ss_cold and code 1023 against d4f10a3. Its
  least margin is now 50.8 degrees at ff_hot and code 0. That corner was not run
  on d4f10a3.
- Compliance, dnl, trim, the model and tt stability were not rerun in these
  runs. The sign-off run of 7327358 ran every row on this circuit, and read the
  same transient and stability figures, 55.71 degrees at tt, and every other
  row met except the INL stretch goal (see "INL stretch goal after the gate
  filter").

## INL stretch goal after the gate filter

The sign-off run of 7327358 read the model's trimmed INL at 0.26 to 1.05 LSB
over the ten tt samples, so inl_model is missed at sample 10. The run of
0ecfe54, one commit before the gate filter, read 0.33 to 0.87 LSB, and `make
inl` at 680d30f read 0.27 to 0.87 LSB over ten samples at every corner. XRF and
XCG carry no DC current. They stand ahead of M2's units in the netlist, and the
kit gives resistors and MIM capacitors mismatch of their own, so they most likely
shift the draws of every device after them: the dnl bench, a DC run that the filter
cannot change, moved from 0.231 to 0.238 LSB at the same sample. Sample 10 is
then another circuit than before, not the same circuit made worse. We did not
check this by moving the two devices.

In sample 10 the procedure finds TRIM 13 and MTRIM 57, 67, 79 and 57. What is
left after the trim is the bow within each mirror's range: 0.58, 1.04, 0.89 and
0.55 LSB, where the other nine samples leave at most 0.60 LSB. A perfect chord
trim would leave 1.08 LSB in the same sample, so the bow, not the trim's step,
sets it. An offset between M1's and M2's gates cancels a threshold offset at
every current, but not a mismatch of their current factors, whose share of the
ratio error grows with the current while the threshold's shrinks.

The model bench at tt (`signoff sim signoff/bretrim.toml model
--corner tt --samples 10` at 9b4fe70, the same circuit and procedure) read the
same 0.26 to 1.05 LSB. Over the ten samples the INL within a mirror's range runs
from about -0.19 LSB at its first codes to a hump above the chord at its middle,
and in sample 10 all four humps point up (0.52, 0.84, 0.71 and 0.40 LSB above
the chord at codes 128, 384, 640 and 896). The hump moves by about 0.065 LSB and
the mirror's span by about 0.42 LSB for each MTRIM step (the model of sample 10
at MTRIM 64 and at the codes found), so the hump comes mostly with the offset
that the trim sets, and the span trim and the bow can't both be zeroed by one
code. The endpoint line through codes 0 and 1023, however, does not need every
boundary between mirrors on it.

### Attempt 1: bows centred on the endpoint line

After the four MTRIM searches the procedure reads codes 0, 128, 256, 384, 512,
640, 768, 896 and 1023 once at the codes found. It takes each mirror's change of
span per code from the two trials of its search nearest the code found, and tries
every move of up to three codes of each MTRIM (2401 sets). For each set it
predicts the nine currents, with each span's change spread linearly over its
mirror's range, and keeps the set with the least |INL| at the nine codes. Within
0.01 LSB of that it keeps the set that moves full scale least. The tester reads
10 more currents, 72 in all.

`make inl` at 22ff1db (ten samples at each corner, doc/inl.md) reads a trimmed
INL of 0.26 to 0.63 LSB at tt, 0.38 to 0.83 LSB at ss_cold and 0.28 to 0.70 LSB
at ff_hot, worst at ss_cold, sample 4. Before, the same runs read up to 1.05 LSB
at tt. The stretch row is met at every corner, so inl-stretch has left
signoff/pending.

- The nine reads see the humps at the middle codes but not the dip at each
  mirror's first codes, so a few samples got worse (tt sample 4, 0.42 to 0.60
  LSB) and the nominal run went from 0.31 to 0.40 LSB at tt.
- The moves shift full scale at the trim point by -0.5 to +0.5 % in the model's
  samples, within one TRIM step. Without mismatch the trim bench at ss_cold
  (`signoff sim signoff/bretrim.toml trim --corner ss_cold` at 22ff1db) kept its
  chord codes (MTRIM 63 for all four) and read full scale -0.25 % off.
- The first cut stopped the procedure with an error where a mirror's span fell
  with the code. Under the planted sign slip in the mirror search every MTRIM
  went to 127 and the trim bench printed no full scale, and the sign-off run of
  fd949f0 did not count that as the fault caught, because fs_trimmed had no
  value rather than a failing one. The procedure now keeps the codes of the
  searches where a span does not rise (be115ff), and the sign-off run of a141754
  caught the fault on fs_trimmed.

With the pre-bias of two units and the trim's centre at code 64 (see "Output
mirror bow without mismatch"), `make inl` at 3dbc6db reads 0.18 to 0.54 LSB at
tt, 0.33 to 0.58 LSB at ss_cold and 0.21 to 0.51 LSB at ff_hot over the ten
samples (0.13, 0.09 and 0.16 LSB without mismatch), worst at ss_cold,
sample 1. Its mismatch samples are other draws than those above, because the
mirror gained ten devices ahead of M2's units.

## Output mirror bow without mismatch

Without mismatch the model bench at tt read a trimmed INL of 0.31 LSB (9b4fe70),
with the same shape in every mirror's range: -0.19 LSB over its first codes and a
hump of 0.25 LSB above the chord at its middle. A deck of one output mirror swept
from 0 to 300 uA of input in 1 uA steps, with OUT at 1.5 V and VBP and VRI from
the input mirror, split the mirror's ratio error into M1's gm/Id times the offset
between M2's and M1's gates, and M1's gds/Id times the offset between M2's drain
and IN, within 0.002 LSB. M1's gm/Id falls from 18.6 to 10.9 /V over the range,
so a fixed gate offset bows the transfer.

| Share of the bow over one mirror's range, tt, 9b4fe70 | MTRIM 64 | MTRIM 66 |
|---|---|---|
| Fixed gate offset (M2's gate 0.24 mV above M1's at 64, 0.53 mV at 66) | +0.104 LSB | +0.223 LSB |
| Gate offset that moves with the gate line (trim sources and sinks) | +0.009 / -0.003 LSB | the same |
| Input amplifier's offset with the gain switch | +0.018 / -0.028 LSB | the same |
| Boost amplifier's offset | +0.021 LSB | the same |
| Clamp, gain switch replica, slew assist, follower | below 0.002 LSB | the same |

- The trim DAC's seven bits give 127/16 units against the sinks' 8, so code 64
  left M2's gate half a step above M1's, and the sinks pulled 1 to 2 % harder
  than the sources at the gate line's voltage.
- The dip over the first codes came from the model. The model takes the
  pre-bias as two array units (2.0 uA), but XPRE was one W 3 device that carried
  1.76 uA at tt, and the spline between the tables' first two points then bent
  into -0.19 LSB at code 5. On the transistors the mirror's lowest point was
  -0.014 LSB.

Fix (1a11d75): the pre-bias is two array units (XPREA, XPREB), 2.02 uA, and an
eighth of a unit (XC0A to XC0H) feeds gate1, which puts the gate offset at code
64 within -0.06 to +0.08 mV at tt, ss_cold and ff_hot. The pin carries about
200 uA at code 0 in place of 176 uA at tt. These runs were made with the
procedure before the bow centring, at 1a11d75 against 9b4fe70:

| Run | Before | After |
|---|---|---|
| model, tt, no mismatch: trimmed INL | 0.308 LSB (TRIM 14, MTRIM 66) | 0.126 LSB (TRIM 15, MTRIM 62) |
| model, tt, no mismatch: untrimmed INL | 0.198 LSB | 0.026 LSB |
| model, tt, 10 samples: worst trimmed INL | 1.051 LSB (sample 10) | 0.637 LSB (sample 6) |
| stability, ff_hot: least phase margin | 50.8 deg | 53.8 deg |
| stability, ss_cold: least phase margin | 52.24 deg | 52.23 deg |
| transient, ff_hot: settle_rise, rise_overshoot | 118.0 ns, 4.59 % | 117.2 ns, 4.52 % |
| transient, ss_cold: settle_rise, rise_overshoot | 107.8 ns, 6.11 % | 106.3 ns, 6.13 % |

The fixed source moves the input amplifier's offset (IN - VRI at code 0 from
+2.9 to -5.4 mV at tt), which we checked only at the three sign-off corners.
Samples whose M1 offset was negative got worse (tt sample 6, 0.33 to 0.64 LSB),
because the centre no longer leans towards them. What is left at tt without
mismatch is the MTRIM search taking up TRIM's rounding of up to half a 0.78 %
step, two or three MTRIM steps that the offset trim turns into a bow.

## Bench run times

The sign-off run of a141754 took 2445 s, over the 1800 s that the whole of
`.ci/run` may take on 8 cores. The rows took 1324 s and the five planted faults
1042 s. The rows were bound by the total CPU time of their runs more than by any
one run, and the fault phase by the planted sign slip, whose trim bench took 715
and 743 s at ss_cold and ff_hot.

Each bench was made cheaper without moving what it reads:

- dnl and the model's block and core decks: Gear integration, KLU and trtol=100,
  because only the settled end of each hold is read. A dnl sample at tt took 52
  s alone in place of 85 s, with the 37 currents within 4e-8 LSB of the run
  before. The model's block tables at tt took 33 s in place of 37 s and the core
  comparison 28.5 s in place of 55 s, with the tables within 1e-8 and the
  agreement at ss_cold unchanged (0.314 % and 0.304 %).
- compliance: the first operating point is now the sweep's own start, and the
  cascode gate figures are read from the sweep's first and last holds in place
  of two more operating points. 56 s in place of 89 s alone at tt, with every
  figure the same to nine digits. The boost-inputs fault still reads 106 %.
- transient: KLU, steps of up to 1.5 ns, `.option chgtol=1e-15`, and the first
  rise 300 ns earlier, because the operating point is already the rest at code
  0. At tt it took 218 s under a load of about 5 in place of 459 s, with every
  settle time within 0.3 ns, every percentage within 0.015 points and the
  settled levels within 0.01 %. Core power at ff_hot reads 0.24 % higher than
  before, and a run with 0.5 ns steps and chgtol 1e-16 reads within 0.02 % of
  the new figure, so the old one was the less exact. Steps of 2 ns saved only 8
  % more and moved the ss_cold overshoot by 0.02 points, so they were not kept.
  Without the charge tolerance, sample 1 at the crossing ff_hot_high_rc
  (`signoff sim crossings/bretrim.toml transient --corner ff_hot_high_rc
  --samples 2`) loads 1.3 mA of code 255 one clock late, because a step across
  the clock edge leaves a decoder flop unloaded. With it every rise of the three
  runs loads at its first edge.
- trim: a stop 10 ns after each change of the level sources caps the first step of
  the next hold. Without it the step that ended the last hold is tried first,
  and Newton spends about 400 iterations on it and its cuts. A 1 us cap took 300
  to 500 iterations against 130 to 140. The second copy now sits at code 0
  during the TRIM search, every hold's readings are kept for later reads, and
  the bow reads are paired, so the procedure takes 35 holds at tt in place of
  42. The codes and every figure are the same as before at tt, ss_cold and
  ff_hot (within 2e-6 % of full scale). Beside other simulations (load 1 to 5)
  it took 98 to 131 s a corner in place of 220 to 283 s, and the sign slip fault
  101 to 131 s. `.option bypass=1` was tried and dropped, because the first hold
  then failed its settling check.
- wiring: KLU, a 10 ns step limit, chgtol 1e-15, and each window read as a
  time-weighted mean. 125 s in place of 302 s, each beside two or three other
  simulations, with misrouted 0 of 304 and no read moved by more than 0.095
  units. With the default charge tolerance the LSEL4_1 flop flipped at a falling
  clock edge in code 511, and IN1 read 13 units under plan. A 2 ns step limit
  moved no read by more than 0.08 units, and chgtol 1e-16 none by more than 0.02
  units.

The times above are from `signoff sim` runs of one bench at one corner while
other simulations shared the machine. The whole run below is the one that
counts.

Span of each run's files in the sign-off run of `.ci/run` on a clean clone of
commit 0f6fec3 (2026-12-24, 8 cores, 23 GiB), with the array extracted. For dnl
and the model's samples the time is the slowest sample, and the start is when
sign-off began the first run of that bench, in seconds from the start of the
rows.

| Bench | Starts | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dnl (10 samples a corner) | 0 | 53 s | 59 s | 43 s |
| trim (whole procedure, held) | 158 | 123 s | 144 s | 121 s |
| compliance | 188 | 48 s | 54 s | 45 s |
| transient | 192 | 233 s | 266 s | 242 s |
| stability (one job) | 235 | 95 s | 108 s | 94 s |
| model, without mismatch | 305 | 70 s | 133 s | 98 s |
| model (10 samples at tt) | 351 | 50 s | not run | not run |
| flow (no corner) | 463 | 60 s | | |
| wiring (three parts) | 463 | 120 s | not run | not run |

The planted faults started together when the rows ended. Each fault ran at most
two of its corners at once, tt and ss_cold first:

| Fault | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sign slip in the MTRIM search | trim | 225 s | 131 s | 197 s, from 131 s |
| LSEL columns swapped | wiring | 134 s | not run | not run |
| TRIM bus reversed | model | 67 s | 175 s | 181 s, from 67 s |
| boost inputs swapped | compliance | 40 s | 90 s | 89 s, from 40 s |
| handoff off by one | logic | 1 s | | |

The rows took 586 s, the faults 331 s, and the whole of `.ci/run` 971 s (16.2
minutes), with SIGNOFF PASS for the macro and the drawn array. The fault phase
now ends with the sign slip's ff_hot run, which waits for one of its first two.
Under sign-off the wiring bench's three parts run beside sign-off's own runs,
so up to ten simulations share the eight cores while it runs.

The run of `.ci/run` on a clean clone of f47f34f, where the compliance row is
also left out when the sweep's first and last holds do not end at 0.7 V and
3.6 V, printed the same table and took 919 s (rows 548 s, faults 320 s).

The run of `.ci/run` on a clean clone of 639e4f5, where only the documents had
changed since a2a66e2, printed the same table with SIGNOFF PASS for both
configurations and took 1630 s (rows 904 s, faults 610 s) on a machine of the
same kind (8 cores, 23 GiB). The spans read from its files were 1.4 to 2.3
times those of the table above: transient 342 to 387 s, stability 196 to 205 s,
trim 175 to 203 s, model without mismatch 124 to 204 s, wiring 206 s, flow 136
s and the slowest dnl sample at ss_cold 87 s. The spans of compliance and of
dnl at tt and ff_hot were not read before the run folder was removed. That run
was within its 30 minutes by 170 s, and the cause of the slower run was not
found.

## Trim codes on the schematic and on the drawn array

`make trim` finds every MTRIM at 63 at tt, where the sign-off trim bench finds
66, and full scale after trim reads 25.548 mA against 25.705 mA, both with TRIM
15. We ran tools/trim.py at 0f6fec3 with the header and the netlist of the
sign-off run swapped one at a time: sign-off's header with the schematic cells
found 63, the kit's library with sign-off's cells found 66. The difference is in
the array's netlist, which holds no resistors. The drawn array has each
segment's lvt cascode as four fingers of W 4 um (68 devices) where the schematic
has one device of W 16 um (22 devices), so the two can sit in different model
bins, and LVS sees the fingers as one device. The cause was not isolated
further. Both trims bring full scale within 0.5 % of 25.6 mA, and every row is
judged on the drawn array, so nothing fails. Not changed yet: the schematic
could draw the cascodes as the layout does, so that `make trim` prints the
codes that the drawn array needs.

## Trim resistor on M2's side of the gate line

The first cut of the ratio trim put XRT between the gate line and M2's 25 gates,
so that the trim current moved M2's gates and left M1 on the amplifier's output.
The stability bench at ss_cold (`signoff sim ... stability --corner ss_cold` at
commit 206caa9) read 48.45 degrees for the input loop at code 1023, against 55.3 degrees or
more at codes 0 and 1023 over the three corners before the trim. XRT split M2's 2.5 pF of gate from the line, so the
amplifier's output saw less capacitance above about 26 MHz and the crossover
moved up into the second pole.

Fix: XRT sits between the gate line and M1's gate, which is small, so its pole is
near 500 MHz. The same bench at commit 742a994 reads 54.9 degrees at code 1023
and 68.6 degrees at code 0. The trim keeps its sign (a higher code raises M2's
gate against M1's) and its range, -9.7 to +10.0 mV in a block run at tt.

## Noise of the trim's sinks

The trim's fixed sinks first used nfet_01v8 W 2 L 4 from a diode of the same
size. The mirror noise bench (`make noise`, benches/mirror_noise.sp, one mirror
at 256 uA at tt, commit 206caa9 before the change) gave the trim 7.7 % of the
pin's noise power at 1 kHz and 9.5 % over 10 Hz to 100 kHz. Almost all of it
was the diode's 1/f noise, which XSK3 and XSK4 copy onto one end of XRT.

Fix: the diode and the four sinks are W 4 L 8, four times the area at the same
W/L. With XRT still on M2's side the share fell to 2.3 % at 1 kHz and 4.1 % over
the band. After XRT moved to M1's side (commit 742a994) the bench gives the trim
0.35 % at 1 kHz and 1.1 % over the band at tt, 0.80 % and 1.8 % at ss_cold, and
0.16 % and 0.81 % at ff_hot. M1 gives about 88 % of the pin's noise power at
1 kHz (16.0 of 17.0 nA/rtHz at tt).

## Stability bench cost

The stability bench took 699 s at ss_cold in the sign-off run of b12d103, the
longest single run. It probed 24 loops one after another, and each of its 48 AC
runs solved a fresh operating point of the whole core, which at ss_cold fell
back to gmin stepping.

- One operating point a code, written out and given back to every AC run as a
  nodeset, stopped the gmin stepping but not the cost: a run of the same deck
  with the sign-off's ngspice settings (ff_hot, code 1023) still spent about
  25 s on each operating point and 23 s on an AC sweep with it. The operating
  point, not the sweep, was the cost, and 10 points a decade in place of 20 left
  the time as it was.
- KLU took that operating point to 6.5 s and the AC run to 8 s, and read the same
  phase margin (65.294 degrees at ff_hot, code 1023, mirror 0's input loop).

The bench now solves one operating point a code and runs the twelve loops in
three groups side by side from it, six ngspice runs in all, with KLU. At ss_cold
(`signoff sim ... stability --corner ss_cold`, commit cb24ea3, with the machine
loaded by about ten other simulations) it took 291 s and 8.6 CPU minutes,
against 433 s and 26.5 CPU minutes for the same grouping without KLU.

Six runs side by side at each of three corners outgrew the machine's memory in
a sign-off run (see "Sign-off run out of memory"). Under sign-off the bench now
runs one job, which probes all twelve loops of a code in one run, and `--jobs`
above 1 brings the three groups back for runs of their own. In the sign-off
run of 0ecfe54 it took 566 to 589 s a corner, with the machine fully loaded.

## Sign-off run out of memory

The first `.ci/run` on a clean clone of d4f10a3 (8 cores, 23 GiB, no swap)
lost transient, stability and trim at every corner to the kernel's OOM killer,
and the run was stopped. The three stability runs each started six AC runs
beside the eight simulations that sign-off itself keeps going, and every run
of the whole core holds about 2 GB before it stores a vector. An operating
point of the core alone peaked at 2.07 GB.

- The stability bench under sign-off now runs one job, and with one job it
  probes every loop of a code in one run. Its AC runs keep only the probes'
  vectors. With every node kept, one run of all twelve loops grew to 4.0 GB.
- The trim bench's held transient keeps the two pin currents alone, and the
  model bench's decks only the columns of their tables.
- At tt the model's corner set is the trim point itself, so the block deck runs
  those tables once and the corner set reads them.

Runs of commit 0ecfe54's tools at tt (`signoff sim signoff/bretrim.toml BENCH
--corner tt`, three benches side by side with one more simulation on the
machine), peak resident set of the largest process and wall time:

| Bench | Peak memory | Time |
|---|---|---|
| stability, one job | 1.62 GB | 258 s |
| trim (two copies of the core) | 3.28 GB | 401 s |
| model, without mismatch and ten samples | 1.60 GB | 243 s |

They read a least phase margin of 59.57 degrees, TRIM 15 with every MTRIM at 63
and a full scale 0.062 % under 25.6 mA, and a trimmed INL of 0.33 to 0.87 LSB
over the ten samples.

## Trim procedure over its run-time budget

The trim bench now runs the whole production procedure on the transistors at
1.8 V and 27 C: the TRIM search at code 1023, I(0), then the four MTRIM
searches, 62 reads at tt. The old bench read each point from a cold operating
point, and its six points took 210 s at tt on this machine (commit 7a053b6), so
62 such reads would take over half an hour. The reads are now holds of one
transient, which tools/trim.py drives through ngspice's pipe mode. The transient
is stopped at the middle and end of each hold, the level sources are altered
for the next trial, and the transient resumes. The budget is 300 s a corner.

What we found while building it, from short runs of the tt core at 1.8 V and
27 C (8 cores shared with other work, load average 4 to 10):

- With one core and holds of 1 ms, a read that changed the code took 6.5 to
  10 s, with 35 to 60 time points and 630 to 700 Newton iterations.
- A TRIM change of one bit (16 to 24) took 11 points and 39 iterations. A change
  from 16 to 15, which flips all five bits, and an MTRIM change of two bits took
  500 to 650 iterations, about as many as a code change.
- Holds of 40 us cut the iterations of a trim change by about a third, but the
  pin still moved by 7e-5 of its value over the second half of the hold after a
  TRIM change, close to the 1e-4 limit. Raising itl4 to 100 did not help.

The bench therefore holds two copies of the core on shared TRIM and MTRIM nets,
one at each code of a mirror's span, so one hold gives both reads of a trial
and 62 reads take 35 holds of 200 us. A hold of both copies costs about 9 s,
against 6.5 to 10 s for one read of one core. Every hold settles. The largest
move over the second half of a hold is 2.5e-5 of the reading, after the first
TRIM change, and the median is about 1e-10.

The run of commit 47ad021 (`signoff sim signoff/bretrim.toml trim --corner tt`,
and `--corner ss_cold`, the two side by side) took 420 s at tt and 493 s at
ss_cold, of which the held transient took 347 s and 393 s. Both found TRIM 15
and every MTRIM at 66 (the core has no mismatch here), with full scale at the
corner 0.049 % and -0.232 % from 25.6 mA. The budget is missed by 1.4 and 1.6
times. The cause is that every hold after a logic change needs 25 to 35 time
points of about 15 Newton iterations, whatever the hold length (40 us to 1 ms)
and itl4 (10 or 100). We did not find which nodes hold Newton back. Candidates
are the MTRIM DAC's stacked sources, whose nodes carry 62.5 nA, and the
output mirror's gain switch at the pre-bias current of code 0.

## Model INL once the model sees the bow

The model bench now reads every output mirror on the transistors at eight input
currents (0 to 296 uA) and at MTRIM 0, 64 and 127, at 1.8 V and 27 C and at its
corner, and interpolates between them (doc/inl.md). It runs the production trim
procedure of tools/trim.py on the model with the 1.8 V, 27 C tables, holds the
codes found and reads INL at the corner. The figures below come from
`signoff sim signoff/bretrim.toml model --corner tt --samples 10 -j 2` at commit
d3d5995, with the extracted array. Its samples are other draws than those of the
earlier sections, because the output mirror has gained its trim devices since.

| Run | Untrimmed INL (LSB) | Chord-trimmed INL (LSB) | Offset-trimmed INL (LSB) | TRIM | MTRIM 0 to 3 | Largest mirror bow after trim (LSB) |
|---|---|---|---|---|---|---|
| nominal | 0.199 | 0.199 | 0.202 | 15 | 64 64 64 64 | 0.19 |
| sample 1 | 2.797 | 0.718 | 0.454 | 15 | 67 58 64 72 | 0.31 |
| sample 2 | 8.149 | 1.134 | 0.692 | 16 | 53 58 71 79 | 0.49 |
| sample 3 | 2.369 | 0.506 | 0.395 | 15 | 61 69 58 62 | 0.36 |
| sample 4 | 3.699 | 0.892 | 0.573 | 16 | 59 78 57 63 | 0.53 |
| sample 5 | 6.557 | 0.865 | 0.667 | 15 | 68 51 62 81 | 0.58 |
| sample 6 | 4.356 | 1.124 | 0.663 | 16 | 69 49 72 67 | 0.54 |
| sample 7 | 7.213 | 1.236 | 0.872 | 14 | 53 63 75 74 | 0.83 |
| sample 8 | 2.849 | 0.968 | 0.272 | 15 | 62 66 56 70 | 0.22 |
| sample 9 | 7.041 | 1.179 | 0.490 | 14 | 49 74 69 69 | 0.42 |
| sample 10 | 7.306 | 1.102 | 0.414 | 16 | 49 70 64 81 | 0.30 |

- Untrimmed, the INL is what the affine model read before (2.4 to 8.1 LSB), because
  the chord errors of 0.1 to 3.5 % a mirror dominate it.
- Without mismatch the model now reads 0.20 LSB where the affine model read
  0.01 LSB. Each mirror bows by 0.19 LSB along its span by itself, which a line
  through three points could not show.
- A perfect chord trim of each mirror leaves 0.51 to 1.24 LSB, the bow of M1's
  offset, and five samples of ten stay above 1 LSB with it.
- The offset trim found by the procedure leaves 0.27 to 0.87 LSB (sample 7).
  After it every mirror's rise over its span is within 0.1 % of its share, so
  what is left is each mirror's own bow (trimmed_bow_k_lsb).
- Both block sets of a sample come from one simulation. A sample's header sets
  MC_MM_SWITCH=1 and `.option seed=N`, and the kit draws every device's mismatch
  once, when the netlist is expanded. The bench changes supply, temperature and
  MTRIM between its transients with `alter` and `option` and never parses the
  netlist again. At tt the corner is the trim point, and the two sets agree
  exactly in every sample (set_shift_pct = 0). At ss_cold (`signoff sim
  signoff/bretrim.toml model --corner ss_cold,ff_hot --samples 10 -j 2` at
  commit d5d10e3, same bench) each mirror's distance from the mean of the four
  at 256 uA, MTRIM 64, is -2.5 to +2.8 % at the trim point and about 15 % larger
  at -20 C, with a correlation of 0.9999 over the forty mirrors.

The same bench at ss_cold and ff_hot (`signoff sim signoff/bretrim.toml model
--corner ss_cold,ff_hot --samples 10 -j 2` at commit d5d10e3) leaves at most
0.95 LSB after the offset trim at ss_cold (sample 7) and 0.65 LSB at ff_hot
(sample 5), against 9.3 and 7.1 LSB untrimmed and 1.42 and 1.11 LSB after a
perfect chord trim (doc/inl.md). The codes are found at 1.8 V and 27 C on the
corner's process, so what the trim leaves at ss_cold and ff_hot includes the
drift of the bow with temperature. Without mismatch at ff_hot the trimmed INL is
0.33 LSB against 0.17 LSB untrimmed, because the procedure moved mirror 3 by one
step.

At tt the whole core agrees with the model within 0.0005 % at TRIM 16 with every
MTRIM at 0, 64 or 127 and within 0.06 % at TRIM 0, at codes 128, 255 and 1023
alike. At ss_cold and ff_hot these points agree within 0.11 %. TRIM 31 still
reads up to 0.27 % at tt and 0.33 % at ss_cold (see "Model agreement at the ends
of the trim range").

Those points sit on or next to the table points. Between them, the whole core at
tt without mismatch (the bench's core deck cut to codes 40 and 100 at TRIM 16
and MTRIM 64, 32 and 96 at commit 27b2273, against the tables of the tt run
above) differs from the model by 0.5 to 2.2 uA, that is 0.02 to 0.09 LSB, the
largest at code 40 with MTRIM 96, where both the input and the code fall between
table points.

## Block tables walked down towards the pre-bias

The first deck of the mirror tables walked each set in one transient: the input
up from 0 to 296 uA at MTRIM 64, then down again at MTRIM 0 and up at MTRIM 127.
At tt, sample 1, one set had not finished after 7 minutes. Decks cut from it
showed where: rising holds took about 1.1 s each, an MTRIM step at 296 uA about
as much, but a fall from 296 uA to the pre-bias alone, or an MTRIM step with the
input at 0, ran past 150 s in decks of two to four holds and was stopped. With the
step spread over 200 us the MTRIM step at input 0 still took 18 s, at 16 Newton
iterations a time point. The cause was not run down. In the bench the input is an
ideal current source, whereas in the whole core IN hangs on the switch row, and
the core deck, which also steps down from code 1023 to 128, finishes its 15
holds in 82 s at tt.

Fix: each MTRIM code is a transient of its own from a fresh operating point, and
the input only rises within it. The tables are the same, but every set now
costs three operating points.

## Model bench cost with the mirror tables

The model bench with the mirror tables misses its CPU budget of 60 s a mismatch
sample and 200 s for the run without mismatch at ss_cold. In the runs of "Model
INL once the model sees the bow" (8 cores shared with other work, two model runs
at once) a sample took 122 to 198 CPU s at tt and 110 to 168 s at ss_cold and
ff_hot, and the runs without mismatch took 203 s at tt, 228 s at ss_cold and
193 s at ff_hot. The whole core's transient of 15 holds
took 82 s at tt, 102 s at ss_cold and 80 s at ff_hot, against 26 to 50 s for the
6 holds before.

Most of a sample goes into the block deck's six transients of about 22 s each.
Each starts from its own operating point, about 8 s of gmin stepping, and holds
8 or 10 points at about 1.2 s each. In a deck cut from it without the array, a
hold took 0.4 s and an operating point 5 s, so the array's 1024 devices carry
about two thirds of the work, although the model only needs their currents at
two points. Two ways would bring a sample under the budget, neither tried yet:
operating points that converge directly (a node set of the gate lines and
SHUNT nodes), and the array measured in a second, short simulation of the same
sample, at the price of drawing the input mirror twice.
