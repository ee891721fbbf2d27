# Crossings

The sign-off corners pair slow process with low supply and cold, and fast process
with high supply and heat. We also ran each block's shortest bench once at the
crossings of the specification's ranges, where a block could stop working
although every sign-off corner passes. Each crossing moves one thing of a
sign-off corner:

| Crossing | Process | VDD | Temperature | Resistors and capacitors | LED supply |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high | 3.0 V |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low | 4.2 V |
| ss_cold_low_rc | ss | 1.62 V | -20 C | low | 3.0 V |
| ff_hot_high_rc | ff | 1.98 V | 85 C | high | 4.2 V |

The corners are defined in crossings/bretrim.toml, which includes the sign-off
configuration, so the benches, cells and the drawn array's extraction are the
ones that CI signs off. `make crossings` runs them. The CI run never reads this
folder.

## Results

From the two commands of `make crossings`, run on 2026-12-23 at commit 6f4e634
(the output mirror with indirect compensation and the drawn, extracted array),
with `-j 5` and `-j 3` side by side. The benches ran at the nominal draw and two
fixed-seed mismatch samples; dnl ran on the two samples only. Worst of the runs
at each crossing:

| Bench and figure | Limit | ss_hot | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| dnl.dnl_max_lsb | at most 0.5 LSB | 0.135 | 0.137 | 0.166 | 0.137 |
| dnl.handoff_min_lsb | at least 0.2 LSB | 0.899 | 0.898 | 0.876 | 0.897 |
| dnl.pmos_margin_min_v | (plan: 0.05 V) | **-0.014** | 0.068 | 0.060 | 0.280 |
| trim.fs_error_pct | -4 to 4 % | -0.36 | 0.18 | -0.35 | 0.26 |
| compliance.fs_shift_pct | at most 1 % | 0.076 | 0.110 | 0.156 | 0.072 |
| compliance.mc2_gate_headroom_v | | 0.645 | 0.879 | 0.825 | 1.040 |
| stability.pm_min_deg | at least 45 deg | 61.8 | 54.6 | 58.4 | 61.4 |
| transient.settle_rise_ns | at most 200 ns | 68.9 | 87.7 | 97.2 | 90.5 |
| transient.settle_fall_ns | at most 200 ns | 28.2 | 35.7 | 22.4 | 30.2 |
| transient.rise_overshoot_pct | | 21.9 | 9.2 | 13.7 | 4.5 |
| transient.fs_error_pct | -10 to 10 % | 3.18 | 1.81 | 2.43 | 1.61 |
| transient.core_power_mw | | 2.75 | 2.61 | 2.76 | 3.19 |

Every row that these benches judge holds at every crossing. The transient's
mismatch samples were stopped for time at all crossings but ss_hot, so the
transient column holds the nominal draw there. One stability sample at
ss_cold_low_rc was stopped too.

The one figure that fell short of the plan is the PMOS stack's saturation
margin at ss_hot, 0.015 V and -0.014 V in the two samples. The dnl and handoff
rows were still met there, because a device at the edge of saturation still
passes its current. The cascodes limited, because VCP stayed near 0.2 V at
1.62 V. The VCP diode was widened since, and the dnl bench alone then read
0.069 V at ss_hot, 0.157 V at ff_hot_low_supply and 0.093 V at ss_cold_low_rc
(doc/failures.md). The margin reads the input mirror's
cascode vdsat for every group, which overstates the narrow bit-0 and spare
cascodes' vdsat by about 11 mV, so that figure errs low.

## Input loop next to the handoffs

`tools/stability.py --codes 63,64,255,256` (the bench stability_codes) at the
sign-off corners, in the same run, without mismatch. The mirror that carries the
sub-DAC runs at one LSB short of a segment at code 63 and at 255, and the next
mirror takes its first segment at 64 and 256.

| Corner | Code 63 | Code 64 | Code 255 | Code 256 | Least, input loops |
|---|---|---|---|---|---|
| tt | 60.5 | 60.5 | 60.5 | 60.5 | 61.6 |
| ss_cold | 59.0 | 59.1 (11 of 12 loops) | 59.0 | 59.1 | 66.5 |
| ff_hot | 55.5 | 55.5 | 55.5 | 55.5 | 55.5 |

The least margin at each code is a dump regulator at tt and ss_cold and an idle
mirror's input loop at ff_hot, which sits at the code-0 current. The operating
point at ss_cold falls back to true gmin stepping (doc/failures.md), so each
code took over 15 minutes there, and the run was stopped after 40 minutes with
codes 255 and 256 not run.

Codes 255 and 256 at ss_cold were run later on their own, at commit 6ff04c2,
with `tools/stability.py --codes 255,256 --jobs 2` on the same configuration
(17 minutes for both, two at a time). At code 256 every operating point
converged by dynamic gmin stepping. At code 255 the first AC run of every
probe (the series source) found no operating point by gmin or source stepping
and took it from ngspice's transient operating point, while the second run of
the same probe converged by true gmin stepping. Tian's loop gain combines the
two runs, so it is only right if both found the same solution. The figures at
255 agree with those at 63 and 256 to within 0.1 degree, which suggests they
did, but this was not checked further. Since then the stability bench fails
any code whose operating point falls back to a transient one, because that can
leave the switch latches metastable, so the figures at code 255 stand as a
record of that run and would not pass the bench as it is now.

The margin through a mirror's gain switch is in the next section.

## Input loop through the gain switch

While M1 carries little current, each input transistor of an output mirror's
amplifier has 48 kohm in its source. The lvt shunts XSHA and XSHB short those
resistors once the 1/16 replica XGR pulls node `shunt` down against the one unit
XGU. We located the switch on mirror 0, which carries the sub-DAC for codes 0
to 63, from operating points of the stability bench's deck without its AC runs
(a one-off run, not a bench). The drop across XRDA falls from its full value
to near zero as the degeneration is shorted:

| Code | tt, `shunt` | tt, drop across XRDA | ss_cold, `shunt` | ss_cold, drop across XRDA |
|---|---|---|---|---|
| 0 | 1.734 V | 0.437 V | | |
| 4 | 1.530 V | 0.437 V | 1.436 V | 0.285 V |
| 6 | 1.181 V | 0.417 V | | |
| 7 | 0.995 V | 0.335 V | | |
| 8 | 0.842 V | 0.244 V | 1.000 V | 0.278 V |
| 10 | 0.607 V | 0.105 V | | |
| 12 | 0.436 V | 0.046 V | | |
| 16 | 0.217 V | 0.021 V | 0.310 V | 0.021 V |
| 20 | 0.110 V | 0.015 V | | |

At tt the switch takes place over codes 6 to 10 and is half done near code 8,
where M1 carries about 10 uA (from the pin current), not the 16 uA that the
output mirror's netlist and doc/failures.md give. The likely cause is that
XGR's drain (`shunt`) sits well above M1's (0.41 V), so the replica carries
more than 1/16 of M1's current. This was not checked.
At ss_cold the degeneration is still whole at code 8 and gone at code 16. No
operating point was run at ff_hot, where mirror 0's input loop loses most of
its margin between codes 7 and 10 (below).

The bench stability_switch runs `tools/stability.py --codes 4,6,7,8,10,16
--jobs 2` (two codes at a time). It ran at tt and ff_hot at commit 6ff04c2,
without mismatch. At ss_cold only codes 4 and 16 were run, which bracket the
switch there, with the same command and configuration narrowed to those codes.
Every operating point of these runs converged by dynamic gmin stepping, and
the two ss_cold codes took about 6 minutes together.

Least margin of all twelve loops, in degrees:

| Code | tt | ff_hot | ss_cold |
|---|---|---|---|
| 4 | 60.5 (XDR0 regulator) | 55.4 (XOM1 input) | 59.1 (XDR2 regulator) |
| 6 | 60.5 (XDR0 regulator) | 55.4 (XOM1 input) | not run |
| 7 | 60.5 (XDR1 regulator) | 55.4 (XOM1 input) | not run |
| 8 | 60.5 (XDR1 regulator) | 55.4 (XOM1 input) | not run |
| 10 | 60.3 (XOM0 boost) | 55.4 (XOM1 input) | not run |
| 16 | 58.5 (XOM0 boost) | 55.4 (XOM1 input) | 59.0 (XDR0 regulator) |

Mirror 0's own loops, in degrees:

| Code | tt, input | tt, boost | ff_hot, input | ff_hot, boost | ss_cold, input | ss_cold, boost |
|---|---|---|---|---|---|---|
| 4 | 76.0 | 64.0 | 74.2 | 64.7 | 78.6 | 64.1 |
| 6 | 73.6 | 62.9 | 76.3 | 62.6 | not run | not run |
| 7 | 72.8 | 60.8 | 75.0 | 62.2 | not run | not run |
| 8 | 74.7 | 60.9 | 69.8 | 61.5 | not run | not run |
| 10 | 68.6 | 60.3 | 60.1 | 59.8 | not run | not run |
| 16 | 59.8 | 58.5 | 57.5 | 58.7 | 62.1 | 59.3 |

Every loop holds the row's 45 degrees at every code that was run. Mirror 0's
input loop has its widest margin while degenerated and loses 16 to 19 degrees
across the switch, so at code 16 it is within 1.3 to 3.1 degrees of the least loop
of the core. Its boost loop falls with the code over the same range.
Neither had levelled off by code 16, and codes 17 to 62 were not run, so the
least margin of mirror 0's loops between code 16 and the handoff at code 63 is
not known. At code 63 every loop read at least 60.5 degrees at tt and 55.5 at
ff_hot (previous section).
