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
| ss_cold | 59.0 | 59.1 (11 of 12 loops) | not run | not run | 66.5 |
| ff_hot | 55.5 | 55.5 | 55.5 | 55.5 | 55.5 |

The least margin at each code is a dump regulator at tt and ss_cold and an idle
mirror's input loop at ff_hot, which sits at the code-0 current. The operating
point at ss_cold falls back to true gmin stepping (doc/failures.md), so each
code took over 15 minutes there, and the run was stopped after 40 minutes with
codes 255 and 256 not run. The margin near code 16 of a mirror, where the input
pair's degeneration is switched, was not probed.
