# bretrim datasheet

bretrim is a SKY130 hard macro that sinks the LED current of a wearable PPG
sensor through one pin, ILED. A 10-bit code sets the current in 25 uA steps up
to 25.6 mA. A 5-bit trim sets full scale once per part, and a 7-bit trim of each
output mirror sets its ratio, so the DAC stays within 1 LSB of a straight line.
The core runs from 1.62
to 1.98 V, and only the output mirrors see the LED supply, through the pin.

Inside, a 16 uA reference is copied into 1024 PMOS cascode units of 1 uA. Fifteen
thermometer segments of 64 units and a 6-bit binary sub-DAC are steered by a
latch-driven switch row into four cascoded 1:25 NMOS output mirrors of
nfet_g5v0d10v5 devices. The unused current is held in four regulated dump nodes
at the mirror's input voltage, so a unit sees the same drain voltage whether it
is on or off.

```
 IREF 16u --> input mirror --VBP,VCP,VRI--> unit array (1024 x 1 uA) --> S1..S15, B0..B5, SPARE
 TRIM[4:0] --'  + bias                                 |
                                                       v
 CODE[9:0] --> decoder + retiming --SEG, LSEL--> switch row --> IN0..IN3 --> output mirrors 0..3 --> ILED
 CLK, RST_N                                            '-> D0..D3 --> dump regulators 0..3 (sense IN0..IN3)
```

## Mirror handoff

Segment j (1 to 15) always lands on mirror (j-1)/4, so mirrors 0 to 2 carry four
segments and mirror 3 carries three. The binary sub-DAC lands on mirror msb/4
(msb = CODE[9:6]), the mirror that the next segment will join. At every 64-code
boundary 63 units are traded for 64 units on the same mirror, so the DAC is
monotonic when the units match, whatever the four mirror ratios are. Ratio
errors bow the INL instead. Each mirror keeps a pre-bias of 2 unit currents, so
the pin carries about 8 LSB at code 0.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | core supply, 1.62 to 1.98 V |
| VSS | supply | ground, the one substrate tap of the macro |
| IREF | analog | 16 uA reference, drawn out of the pin by the sensor's bias block. The pin is the gate of the reference PMOS units, at 0.17 to 0.66 V. |
| TRIM[4:0] | digital in, static | full-scale trim, code 16 nominal |
| MTRIMk[6:0] (MTRIMk_b, k = 0 to 3) | digital in, static | ratio trim of output mirror k, code 64 nominal; 0.15 mV of offset between M1's and M2's gates a step, -9.7 to +10.0 mV |
| CODE[9:0] | digital in | current code, changed on the falling edge of CLK |
| CLK | digital in | 10 MHz clock; the rising edge loads CODE |
| RST_N | digital in | asynchronous reset, active low; all current goes to the dump nodes |
| ILED | analog out | LED cathode; sinks the code's current, 0.7 to 3.6 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| LED anode supply | 3.0 | 3.6 | 4.2 | V |
| ILED pin voltage | 0.7 | | 3.6 | V |
| Temperature | -20 | 27 | 85 | C |
| IREF | | 16 | | uA |
| IREF pin voltage, 16 uA drawn | 0.169 (ss_cold) | 0.406 (tt) | 0.658 (ff_hot) | V |
| CLK frequency | | 10 | | MHz |

IREF is the gate of the reference PMOS units, so the pin sits at VDD less a
unit's gate voltage. Full scale follows the current that the sink draws, and
TRIM and MTRIM are found once at 1.8 V and 27 C, so a sink whose current moves
with the pin voltage moves full scale at the other corners. The sink must keep
its 16 uA at every pin voltage from 0.169 V up. An NMOS mirror of nfet_01v8
devices of W 40 um and L 8 um, fed from a 16 uA reference, meets the full-scale
row. With it in place of the ideal source, the trim procedure found TRIM 16 and
every MTRIM at 62, and full scale at ss_cold read 3.37 % below 25.6 mA, with the
pin at 0.176 V. A mirror of W 4 um and L 4 um fails the row at ss_cold. The same
procedure with it in place found TRIM 18 and every MTRIM at 65, and full scale
at ss_cold read 12.9 % below.

The pin voltages are operating points of the core at TRIM 16, MTRIM 64 and code
1023 into the LED model, with an ideal 16 uA source. The two sink figures come
from the trim bench at ss_cold in a copy whose IREF source was replaced by each
mirror. All of them were run at a2a66e2 under `signoff sim`, with the array
extracted, and the copies are not part of the repository.

## Timing

CODE and RST_N must be stable around the rising edge of CLK. The sensor's core
changes CODE on the falling edge, 50 ns ahead of the edge that loads it. The
retiming register drives the switch latches, so the pin current starts to move
one rising edge after CODE changes. A step from code 0 to 255 or back settles
within 1 % of the step in the time given in the table below, counted from that
rising edge. Other steps were not timed, and a step from code 0 to 1023 settles
more slowly. Over 200 to 400 ns after its edge it still reads 1.0 points of full
scale above its settled level at tt and 2.5 points at ss_cold (Full scale,
default trim, against its settled figure). The figures are from the sign-off run
named under the electrical characteristics, except the start-up time.

| Parameter | Value |
|---|---|
| Latency | one rising edge of CLK |
| CLK to switch-row controls | 2.5 ns at the slow corner (routed decoder, 162 cells, 72 um square) |
| Settling, code 0 to 255 | 111 ns typical, 117 ns worst (ff_hot); the specification allows 200 ns |
| Settling, code 255 to 0 | 52 ns typical, 71 ns worst (ff_hot); the specification allows 200 ns |
| Overshoot on a rise | 4.8 % of the step typical, 6.1 % worst (ss_cold), LED junction current |
| Start-up, VDD at 1.62 V to the pin within 1 % of its code-0 current | 16.3 us at ss_cold, RST_N low, IREF drawn by the W 40 um, L 8 um mirror |

The macro has no sleep mode, so the first pulse after VDD is switched on must
wait for the start-up time. The reference's gate line VBP comes up with VDD and
must then fall to about 0.18 V. In the start-up run VBP was at 1.49 V and the
IREF pin at 1.31 V when VDD reached 1.62 V, and they were at 0.39 V and 0.29 V 4
us later. The pin carried at most 13 uA (7 % of its level) until 5.5 us after
VDD reached 1.62 V. It then rose in a burst to 4.6 % above its level, fell back
to 58 % of it, and stayed within 1 % of it from 16.3 us after VDD reached 1.62
V. The pin's current settled at 194.0 uA.

The run is a copy of the transient bench at a2a66e2 under `signoff sim` at
ss_cold, with the array extracted. VDD ramps from 0 to 1.62 V in 1 us from the
operating point with VDD at 0 V, with RST_N and CODE low, CLK stopped, TRIM 16,
MTRIM 64 and the LED model on the pin. IREF is drawn by the mirror named under
Operating conditions, whose 16 uA reference ramps with VDD. The copy is not part
of the repository, and the other corners were not run.

## Electrical characteristics

The figures come from the sign-off run of `.ci/run` on a clean clone of commit
0f6fec3 (SIGNOFF PASS, 971 s on 8 cores). Corners
are tt (1.8 V, 27 C, LED supply 3.6 V), ss_cold (ss, 1.62 V, -20 C, resistors
and capacitors high, 3.0 V) and ff_hot (ff, 1.98 V, 85 C, low, 4.2 V). The unit
array was simulated from its layout's extraction (capacitance only) and the
other blocks from their schematics, with MTRIM at 64 except in the trim and
model benches. Mismatch rows use ten fixed-seed samples a corner, except INL
(ten at tt). Typical is tt without mismatch, or the worst tt sample.

| Parameter | Condition | Limit | Typical | Worst | At | Source |
|---|---|---|---|---|---|---|
| DNL, before trim | every 64-code boundary and the 31-to-32 carry | at most 0.5 LSB | 0.22 LSB | 0.25 LSB | ss_cold, sample 7 | transistors, extracted array |
| Smallest handoff step | codes 255, 511, 767 to the next | at least 0.2 LSB | 0.80 LSB | 0.78 LSB | ss_cold, sample 8 | transistors, extracted array |
| Full scale after trim | code 1023, LED model, TRIM and MTRIM found at 1.8 V and 27 C | 25.6 mA ± 4 % | 0.41 % | -0.46 % | ss_cold | transistors, extracted array |
| Full-scale shift with pin voltage | ILED from 0.7 to 3.6 V, code 1023 | at most 1 % | 0.105 % | 0.105 % | ff_hot | transistors, extracted array |
| Settling, 0 to 255 | to 1 % of the step, from the loading edge | at most 200 ns | 111 ns | 117 ns | ff_hot | transistors, extracted array |
| Settling, 255 to 0 | as above | at most 200 ns | 52 ns | 71 ns | ff_hot | transistors, extracted array |
| Settling, 0 to 255 one and two clocks after a fall | as above | at most 200 ns | 108 and 111 ns | 115 and 117 ns | ff_hot | transistors, extracted array |
| Overshoot, 0 to 255 | LED junction current over its settled level | at most 10 % (own limit) | 4.8 % | 6.1 % | ss_cold | transistors, extracted array |
| Core power | code 1023, CLK running | at most 4.5 mW at tt | 3.04 mW | | tt | transistors, extracted array |
| Full scale, default trim | code 1023 through the decoder, LED model, mean over 200 to 400 ns after loading from code 0, before the pin has settled | ± 4 % at tt, ± 10 % at every corner | 2.10 % | 3.32 % | ss_cold | transistors, extracted array |
| Phase margin | every loop, least and greatest current | at least 45 deg | 57.6 deg | 52.2 deg | ss_cold | transistors, extracted array |
| Model agreement, code 255 | TRIM 16, 0 and 31 with MTRIM 64, MTRIM 0 and 127 with TRIM 16, pin at 1.5 V | at most 1 % | 0.29 % | 0.31 % | ss_cold | model against transistors |
| Model agreement, code 1023 | as above | at most 1 % | 0.28 % | 0.30 % | ff_hot | model against transistors |
| INL (stretch goal) | all 1024 codes, TRIM and MTRIM by the procedure | at most 1 LSB | 0.18 to 0.54 LSB | 0.54 LSB | tt, sample 5 | model |
| Decoder bench | every code, self-checking | 0 failures, at least 1024 codes | 0 failures, 4138 checks | | Icarus | RTL |
| Decoder after reset | no unknown output | 0 | 0 | | Icarus | RTL |
| Decoder setup and hold slack | routed, slow and fast corners, 5 % derate | at least 0 ns | 3.29 ns setup, 0.31 ns hold | | slow (setup), fast (hold) | OpenROAD, sky130hd |
| Decoder routing | routing, antenna and DRC violations | 0 | 0 | | | OpenROAD, sky130hd |
| Wiring | every source to its planned node, codes 1 to 32 and the segment ends | 0 misrouted | 0 | | tt | transistors, extracted array |
| Segment spread | fifteen segment currents, array alone | at most 0.25 LSB | | 0.19 LSB | tt, ten samples | extracted array |

Settled, the default trim (TRIM 16, MTRIM 64) gives a full scale 1.09 % high at
tt, 0.83 % at ss_cold and 1.52 % at ff_hot, from the operating points named under
Operating conditions.

Without the mirror trim the four output mirrors' ratios spread by 1.3 to 1.7 %
(one sigma) under mismatch, and a mirror whose ratio is off bends the curve
over its 256 codes: the same ten tt samples read 1.6 to 8.2 LSB of INL before
the mirror trim (doc/inl.md). The trim cancels M1's threshold offset, and the
procedure then moves each MTRIM by up to three steps so that the bow that is left
along each mirror's range is centred on the line through codes 0 and 1023. With
the trim the sign-off run reads 0.18 to 0.54 LSB over the ten tt samples, and
`make inl` at 3dbc6db reads at most 0.54, 0.58 and 0.51 LSB at tt, ss_cold and
ff_hot. DNL and the handoff steps do not depend on the trim, because the sub-DAC
always lands on the mirror that the next segment joins (doc/failures.md).

The rise would overshoot by about half the step, because the input amplifier
slews the gate line past its final level while IN comes back down. A 4 kohm
resistor between the gate line and M2's gates, with 1.8 pF on the line itself,
keeps that short overshoot from M2 (doc/failures.md, "Rise overshoot").

Other figures from the same run: the pin carries 196 to 212 uA at code 0 (the
four pre-biases, about 8 LSB), the least saturation margin in the PMOS stack is
0.086 V (ss_cold, sample 7), the output cascode's gate headroom is 0.686 V at
ss_cold, each mirror's cascodes draw 6.4 to 6.7 uA of substrate current at 3.6 V,
and the pin sits at 0.687 V at full scale at ss_cold.

## Production trim

Full scale and the four mirror ratios are trimmed once per part at 1.8 V and
27 C, and the codes are then held across supply and temperature. A set TRIM bit
takes 1/8 of a unit out of the input diode, so full scale follows 128/(144 - TRIM)
of its value at code 16, about 0.8 % a step near the middle. Each mirror's MTRIM
code sets an offset between M1's and M2's gates that cancels M1's threshold
mismatch, about 0.16 % of the mirror's ratio a step over -10 % to +11 %. Codes
256k and 256(k+1) differ only in mirror k's four segments, so their difference
sees mirror k alone. `make trim` runs the same steps on the typical transistors
and prints each of them. The tester's steps are:

1. Set VDD to 1.8 V at 27 C, draw 16 uA out of IREF and release RST_N with CLK running.
   Force ILED to 1.5 V. Set every MTRIMk to 64.
2. Set CODE to 1023. Start from TRIM = 0. For each bit from TRIM[4] down to TRIM[0],
   set the bit, let the current settle and measure it. Keep the bit if the current
   is at most 25.6 mA, else clear it. Measure the current at the code found and at
   the code one above it (if the code is below 31), and keep whichever is closer to
   25.6 mA.
3. Set CODE to 0 and measure I(0). Mirror k's target is 256 x (25.6 mA - I(0)) / 1023
   for k = 0 to 2, and 255 x (25.6 mA - I(0)) / 1023 for mirror 3.
4. For k = 0 to 3, search MTRIMk in the same way from MTRIMk[6] down to MTRIMk[0],
   starting from 0: at every trial measure I(256(k+1)) and I(256k) (mirror 3:
   I(1023) and I(768)), keep the bit if their difference is at most the target,
   and finish with the closer of the code found and the code one above it.
5. At the four codes found, measure I(0), I(128), I(256) and so on in steps of 128
   up to I(1023). For each mirror take the change of its difference per MTRIM step
   from the two trials of its search nearest the code found.
6. Try every move of -3 to +3 steps of each MTRIMk. For each set of moves, add each
   mirror's change of difference to the nine currents, in full above its range and
   in proportion to the code within it, and take the largest |INL| of the nine
   against the line through I(0) and I(1023). Keep the set with the least, and
   among sets within 0.01 LSB of it the one that moves I(1023) least, then the one
   with the fewest steps. Measure I(1023) at the codes kept.
7. Hold TRIM and the four MTRIM codes, at every supply and temperature.

The search takes at most 6 measurements for TRIM, one for I(0) and 16 for each
mirror, and the centring of steps 5 and 6 takes 10 more. Each mirror's current
bows above its chord by up to about 1 LSB at the middle of its range, and steps 5
and 6 move the boundaries between the mirrors so that the bows are centred on the
line through codes 0 and 1023. Full scale then sits within about one TRIM step of
25.6 mA at the trim point.

## Curves

Each picture names its source. tools/plots.py drew them from the transient and
compliance runs of the sign-off run of a141754, the tt samples of `make inl` at
3dbc6db (the same circuit and procedure, and the same samples as the sign-off
run's model bench at tt) and `tools/trim.py --sweep` at 3dbc6db.

INL over all codes before and after the mirror trim, and DNL after it, from the
real-number model with ten mismatch samples at tt, TRIM and MTRIM found by the
production procedure:

![INL before and after the mirror trim, and DNL](plots/linearity.png)

Settling into the LED model at the three corners:

![Settling](plots/settling.png)

Full scale against the pin voltage, code 1023, at the sign-off corners:

![Full scale against pin voltage](plots/compliance.png)

Full scale against TRIM on the typical transistors, with the trim law:

![Full scale against TRIM](plots/trim.png)

The drawn unit array, 106.2 um by 337.6 um:

![Unit array](bretrim_array.png)

## Models

model/bretrim.sv is a real-number SystemVerilog model with the macro's pins. It
contains the decoder's RTL, and gives the pin current from each group's current,
the trim law and each mirror's measured transfer. A mirror's output is tabled at
eight input currents (0 to 296 uA) and at MTRIM 0, 64 and 127. Between input
points the model interpolates the ratio of output to M1's current as a cubic
spline against the square root of M1's current, and between MTRIM tables the log
of that ratio as a quadratic in the code, so it shows the bow that M1's offset
leaves along a mirror's range. It runs in Icarus Verilog. The sign-off bench
`model` measures the tables on the transistors at each corner and at 1.8 V and
27 C in one simulation, trims the model by the production procedure, and
compares it with the whole core at codes 128, 255 and 1023.
