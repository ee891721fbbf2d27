# bretrim

bretrim is a SKY130 hard macro that sets the LED current of a wearable PPG
sensor. It is a 10-bit segmented current-steering DAC with 25 uA steps and
25.6 mA full scale, sinking through one pin (ILED). A 16 uA reference is copied
into 1024 PMOS cascode units of 1 uA. Fifteen segments of 64 units and a 6-bit
binary sub-DAC are steered into four 1:25 output mirrors of nfet_g5v0d10v5
devices, and the unused current is held in four regulated dump nodes. A 5-bit
trim sets full scale once per part, at 1.8 V and 27 C.

The design rests on mirror handoff. Segment j always lands on mirror (j-1)/4,
and the binary sub-DAC lands on mirror msb/4, the mirror that the next segment
will join. Every 64-code boundary therefore trades 63 units for 64 units on the
same mirror, so the DAC is monotonic whatever the four mirror ratios are.

```
 IREF 16u --> input mirror --VBP,VCP,VRI--> unit array (1024 x 1 uA) --> S1..S15, B0..B5, SPARE
 TRIM[4:0] --'  + bias                                 |
                                                       v
 CODE[9:0] --> decoder + retiming --SEG, LSEL--> switch row --> IN0..IN3 --> output mirrors 0..3 --> ILED
 CLK, RST_N                                            '-> D0..D3 --> dump regulators 0..3 (sense IN0..IN3)
```

## Results

RESULTS

## Commands

The machine needs the tools of the chip image (ngspice, Yosys, Icarus Verilog,
the sky130A kit under PDK_ROOT) and the sign-off command `signoff`, which judges
every figure against the specification's limits. Its last line decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list (signoff/pending).

| Command | What it does |
|---|---|
| `.ci/run` | Main job: installs what is missing, builds the decoder netlist and the unit array, runs the tests, then `signoff run signoff/bretrim.toml` whole and prints signoff/pending |
| `make test` | Tests: builds from source, runs the project's own unit tests (pytest) and the decoder's self-checking bench in Icarus |

Other targets: `make trim` runs the production trim search (code 1023, pin at
1.5 V, binary search of TRIM) on the typical transistors, and `make signoff` runs
the sign-off alone.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one analog block a file, and the top level bretrim.sp |
| rtl/ | the decoder with its retiming register |
| benches/ | ngspice decks and their post-processing |
| tools/ | the code mapping, the trim search, the stability and wiring benches, the unit array generator |
| tests/ | unit tests, the decoder's bench, test cases and planted faults |
| signoff/ | the sign-off configuration, the limits and the pending list |
| doc/ | design review table and design failures |
