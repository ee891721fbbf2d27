# bretrim

bretrim is a SKY130 hard macro that sets the LED current of a wearable PPG
sensor. It is a 10-bit segmented current-steering DAC with 25 uA steps and
25.6 mA full scale, sinking through one pin (ILED). A 16 uA reference is copied
into 1024 PMOS cascode units of 1 uA. Fifteen segments of 64 units and a 6-bit
binary sub-DAC are steered into four 1:25 output mirrors of nfet_g5v0d10v5
devices, and the unused current is held in four regulated dump nodes. A 5-bit
trim sets full scale once per part, at 1.8 V and 27 C, and a 7-bit trim of each
output mirror (MTRIMk) sets an offset between M1's and M2's gates that cancels
M1's threshold mismatch, so the mirror ratios match and the INL stays within
1 LSB.

The design rests on mirror handoff. Segment j always lands on mirror (j-1)/4,
and the binary sub-DAC lands on mirror msb/4, the mirror that the next segment
will join. Every 64-code boundary therefore trades 63 units for 64 units on the
same mirror, so the DAC is monotonic whatever the four mirror ratios are.

```
 IREF 16u --> input mirror --VBP,VCP,VRI--> unit array (1024 x 1 uA) --> S1..S15, B0..B5, SPARE
 TRIM[4:0] --'  + bias                                 |
                                                       v
 CODE[9:0] --> decoder + retiming --SEG, LSEL--> switch row --> IN0..IN3 --> output mirrors 0..3 --> ILED
 CLK, RST_N                                            '-> D0..D3 --> dump regulators 0..3     ^
                                                                      MTRIM0[6:0]..MTRIM3[6:0] '
```

## Results

The datasheet (doc/datasheet.md) gives the pins, operating conditions (with the
IREF pin's voltage and the sink that it needs), timing (with the wait after
VDD is switched on), the production trim steps and the main curves.

The table comes from the sign-off run of `.ci/run` in a clean clone of commit
0f6fec3 on 2026-12-24, which ended in SIGNOFF PASS for the macro and for the
drawn array, with signoff/pending empty. The run took 971 s (16.2 minutes) on 8
cores with 23 GiB, within the 30 minutes that it may take (see "Bench run times"
in doc/failures.md). The run of f47f34f, whose compliance bench also checks
where its holds end, printed the same table and took 919 s. The run of 639e4f5,
after changes to the documents alone, printed the same table and took 1630 s on
a machine of the same kind, with each bench whose span was read 1.4 to 2.3 times
slower (doc/failures.md). The unit array was simulated from its layout's
extraction (capacitance only), and every other block from its SPICE schematic,
at tt, ss_cold (ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 85 C), with ten
fixed-seed mismatch samples a corner for dnl and handoff_step and ten at tt for
the model's INL.

| Row | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.247 LSB | ss_cold, sample 7 | met | extracted array |
| handoff_step | at least 0.2 LSB | 0.775 LSB | ss_cold, sample 8 | met | extracted array |
| fs_trimmed | -4 to 4 % | -0.463 % | ss_cold | met | extracted array |
| compliance | at most 1 % | 0.105 % | ff_hot | met | extracted array |
| settle_rise | at most 200 ns | 117.2 ns | ff_hot | met | extracted array |
| settle_fall | at most 200 ns | 71.3 ns | ff_hot | met | extracted array |
| core_power | at most 4.5 mW | 3.04 mW | tt | met | extracted array |
| function_typical | -4 to 4 % | 2.10 % | tt | met | extracted array |
| function_corners | -10 to 10 % | 3.32 % | ss_cold | met | extracted array |
| stability | at least 45 deg | 52.2 deg | ss_cold, input loop of mirror 0 at code 1023 | met | extracted array |
| model_agree_255 | at most 1 % | 0.314 % | ss_cold | met | model against extracted array |
| model_agree_1023 | at most 1 % | 0.305 % | ff_hot | met | model against extracted array |
| inl_model (stretch) | at most 1 LSB | 0.535 LSB | tt, sample 5 | met, gates nothing | model, trimmed by the procedure |
| logic_failures | at most 0 | 0 | Icarus | met | RTL |
| logic_checked | at least 1024 | 4138 | Icarus | met | RTL |
| logic_reset | at most 0 | 0 | Icarus | met | RTL |
| flow_setup | at least 0 ns | 3.29 ns | slow corner | met | routed decoder |
| flow_hold | at least 0 ns | 0.312 ns | fast corner | met | routed decoder |
| flow_violations | at most 0 | 0 | | met | routed decoder |
| flow_derate | at least 5 % | 5 % | read from the timer | met | routed decoder |
| function_wiring (own) | at most 0 misrouted | 0 | tt | met | extracted array |
| settle_rise_one_clock (own) | at most 200 ns | 115.0 ns | ff_hot | met | extracted array |
| settle_rise_two_clocks (own) | at most 200 ns | 117.2 ns | ff_hot | met | extracted array |
| rise_overshoot (own) | at most 10 % | 6.14 % | ss_cold | met | extracted array |
| segment_error (own, array alone) | at most 0.25 LSB | 0.192 LSB | tt, sample 4 | met | extracted array |

function_typical and function_corners read code 1023 through the decoder into
the LED model as the mean over 200 to 400 ns after loading from code 0, before
the pin has settled. The datasheet gives the settled full scale at the default
trim.

"Extracted array" means the array from its layout and the other blocks from
their schematics. The drawn array is 106.2 um by 337.6 um (35,865 um2) and passes
DRC and LVS (signoff/bretrim_array.toml, doc/bretrim_array.png). The routed
decoder has 162 cells on 5,219 um2. The five planted faults (handoff off by one,
LSEL columns of two mirrors swapped, boost amplifier inputs swapped, TRIM bus
reversed at the core, and a sign slip in the MTRIM search) and the array's
drain-on-neighbour fault each fail their row.

The INL stretch row is met. Each mirror's MTRIM is found by the production
procedure, which then centres the mirrors' bows on the line through codes 0 and
1023, and the output mirror's pre-bias and trim centre no longer bow it without
mismatch. The sign-off run reads 0.18 to 0.54 LSB over the ten tt samples, and
`make inl` at 3dbc6db (the same circuit and procedure) reads at most 0.54, 0.58
and 0.51 LSB at tt, ss_cold and ff_hot over ten samples each (doc/inl.md),
against 1.5 to 9.1 LSB untrimmed in those `make inl` runs.

The rise overshoot is cut by a filter on M2's gates (4 kohm from the gate line,
with 1.8 pF on the line itself). The worst rise from code 0 to 255 overshoots by
at most 6.1 % (ss_cold) on the LED junction's current,
against 26 to 50 % without it, at the price of rises that settle 20 to 32 ns
later (doc/failures.md, "Rise overshoot").

Figures that no row locks, from the same run: the pin carries 196 to 212 uA at
code 0 (the pre-bias, about 8 LSB), the least saturation margin in the PMOS stack
is 0.086 V (ss_cold), the output cascode's gate headroom is 0.686 V at ss_cold,
its substrate current at 3.6 V is 6.4 to 6.7 uA a mirror, and the pin sits at
0.688 V at full scale at ss_cold. The trim bench finds TRIM 15 at all three
processes without mismatch, with every MTRIM at 66 at tt and 63 at ss_cold and
ff_hot. The crossings of the ranges are in doc/crossings.md, from runs before the mirror
trim. signoff/pending lists every open row.

## Commands

The machine needs the tools of the chip image (ngspice, Yosys, Icarus Verilog,
the sky130A kit under PDK_ROOT) and the sign-off command `signoff`, which judges
every figure against the specification's limits. Its last line decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list (signoff/pending).

| Command | What it does |
|---|---|
| `.ci/run` | Main job: installs what is missing, builds the decoder netlist, the unit array's netlist and its layout, runs the tests, then `signoff run` whole on each configuration in signoff/ and prints signoff/pending |
| `make test` | Tests: builds from source, runs the project's own unit tests (pytest) and the decoder's self-checking bench in Icarus |

Sign-off keeps as many simulations going as the machine has cores, and each
run of the whole core holds 2 to 3.3 GB. On 8 cores `.ci/run` needs about 22 GB
of memory, and it took 16.2 minutes on the machine of the run above.

Other targets, run outside CI:

| Target | What it does |
|---|---|
| `make trim` | the production trim procedure on the typical transistors at 1.8 V and 27 C, pin at 1.5 V: TRIM by binary search at code 1023, I(0), then each MTRIMk by binary search on I(256(k+1)) - I(256k), with every step printed |
| `make flow` | the decoder through the stock OpenROAD flow on sky130hd, with its slack and violations |
| `make layout`, `make layout-png` | the unit array's GDS in build/layout, and doc/bretrim_array.png from it |
| `make crossings` | the benches at the crossings of the specification's ranges (doc/crossings.md) |
| `make inl` | the model bench at ten mismatch samples of each sign-off corner, with the INL before and after trim in doc/inl.md |
| `make noise` | one output mirror's current noise at full scale and the ratio trim's share of it, at the sign-off corners |
| `make plots` | the datasheet's curves in doc/plots, from `make inl`, the transient and compliance benches and a sweep of TRIM (fetches matplotlib into build/) |
| `make signoff` | the sign-off of the macro alone |

Each long target takes JOBS=N to cap the simulations it runs at once.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one analog block a file, and the top level bretrim.sp |
| rtl/ | the decoder with its retiming register |
| model/ | the real-number SystemVerilog model of the macro and its sweep testbench |
| flow/ | the decoder's ORFS configuration, SDC, flow script and report parser |
| benches/ | ngspice decks and their post-processing |
| layout/ | the unit array's layout script (klayout.db) and its picture script |
| tools/ | the code mapping, the shared ngspice runner, the trim search, the stability, wiring and model benches, the INL table, the unit array and dnl code generators |
| tests/ | unit tests, the decoder's bench, test cases and planted faults |
| signoff/ | the sign-off configurations (the macro, and the drawn array of kind analog), the limits and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| doc/ | the datasheet and its curves, design review table, design failures, crossings, the model's INL table and the array's picture |
