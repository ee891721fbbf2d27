compliance: full-scale current against the pin voltage at code 1023
.include ../spice/bretrim.sp
.param vdd=1.8

* SOLVER
* Gear damps the slow modes during the long holds of the pin sweep, and KLU
* shortens the operating points.
.option method=gear klu

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
IREF IREF 0 16u
RREF IREF 0 20meg
VPIN ILED 0 DC 0.7 PWL(
+ 0 0.7 0.002 0.7 0.00200001 0.75 0.004 0.75 0.00400001 0.8 0.006 0.8 0.00600001 0.85 0.008 0.85
+ 0.00800001 0.9 0.01 0.9 0.01000001 0.95 0.012 0.95 0.01200001 1 0.014 1 0.01400001 1.05 0.016 1.05
+ 0.01600001 1.1 0.018 1.1 0.01800001 1.15 0.02 1.15 0.02000001 1.2 0.022 1.2 0.02200001 1.25 0.024 1.25
+ 0.02400001 1.3 0.026 1.3 0.02600001 1.35 0.028 1.35 0.02800001 1.4 0.03 1.4 0.03000001 1.45 0.032 1.45
+ 0.03200001 1.5 0.034 1.5 0.03400001 1.55 0.036 1.55 0.03600001 1.6 0.038 1.6 0.03800001 1.65 0.04 1.65
+ 0.04000001 1.7 0.042 1.7 0.04200001 1.75 0.044 1.75 0.04400001 1.8 0.046 1.8 0.04600001 1.85 0.048 1.85
+ 0.04800001 1.9 0.05 1.9 0.05000001 1.95 0.052 1.95 0.05200001 2 0.054 2 0.05400001 2.05 0.056 2.05
+ 0.05600001 2.1 0.058 2.1 0.05800001 2.15 0.06 2.15 0.06000001 2.2 0.062 2.2 0.06200001 2.25 0.064 2.25
+ 0.06400001 2.3 0.066 2.3 0.06600001 2.35 0.068 2.35 0.06800001 2.4 0.07 2.4 0.07000001 2.45 0.072 2.45
+ 0.07200001 2.5 0.074 2.5 0.07400001 2.55 0.076 2.55 0.07600001 2.6 0.078 2.6 0.07800001 2.65 0.08 2.65
+ 0.08000001 2.7 0.082 2.7 0.08200001 2.75 0.084 2.75 0.08400001 2.8 0.086 2.8 0.08600001 2.85 0.088 2.85
+ 0.08800001 2.9 0.09 2.9 0.09000001 2.95 0.092 2.95 0.09200001 3 0.094 3 0.09400001 3.05 0.096 3.05
+ 0.09600001 3.1 0.098 3.1 0.09800001 3.15 0.1 3.15 0.10000001 3.2 0.102 3.2 0.10200001 3.25 0.104 3.25
+ 0.10400001 3.3 0.106 3.3 0.10600001 3.35 0.108 3.35 0.10800001 3.4 0.11 3.4 0.11000001 3.45 0.112 3.45
+ 0.11200001 3.5 0.114 3.5 0.11400001 3.55 0.116 3.55 0.11600001 3.6
+ )

* TRIM AT ITS DEFAULT CODE 16
VT0 T0 0 0
VT4 T4 0 {vdd}
RT0 T0 TRIM0 1k
RT1 T0 TRIM1 1k
RT2 T0 TRIM2 1k
RT3 T0 TRIM3 1k
RT4 T4 TRIM4 1k

* SWITCH CONTROLS
.include switch_sources.inc

.include mirror_trim.inc

XDUT VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ MTRIM0_0 MTRIM0_1 MTRIM0_2 MTRIM0_3 MTRIM0_4 MTRIM0_5 MTRIM0_6 MTRIM1_0 MTRIM1_1 MTRIM1_2 MTRIM1_3 MTRIM1_4 MTRIM1_5 MTRIM1_6 MTRIM2_0 MTRIM2_1 MTRIM2_2 MTRIM2_3 MTRIM2_4 MTRIM2_5 MTRIM2_6 MTRIM3_0 MTRIM3_1 MTRIM3_2 MTRIM3_3 MTRIM3_4 MTRIM3_5 MTRIM3_6
+ SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 SEG11 SEG12 SEG13 SEG14 SEG15
+ LSEL0_0 LSEL0_1 LSEL0_2 LSEL0_3 LSEL0_4 LSEL1_0 LSEL1_1 LSEL1_2 LSEL1_3 LSEL1_4
+ LSEL2_0 LSEL2_1 LSEL2_2 LSEL2_3 LSEL2_4 LSEL3_0 LSEL3_1 LSEL3_2 LSEL3_3 LSEL3_4
+ LSEL4_0 LSEL4_1 LSEL4_2 LSEL4_3 LSEL4_4 LSEL5_0 LSEL5_1 LSEL5_2 LSEL5_3 LSEL5_4
+ ILED bretrim_core

.csparam rail={vdd}

.control
set numdgt=10
set supply = "$&rail"

* CODE 1023
* Every segment on, the LSB sub-DAC on mirror 3.
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vseg$j dc = $supply
end
foreach i 0 1 2 3 4 5
  alter vlsel{$i}_3 dc = $supply
end

* SAVED VECTORS
* The cascode gates are read at the end of the first hold (0.7 V) and mirror 0's
* cascode substrate current at the end of the last (3.6 V), so that no cold
* operating point follows the sweep.
save vpin#branch iled
foreach k 0 1 2 3
  save xdut.xom{$k}.cascgate
end
foreach n 01 02 03 04 05 06 07 08 09 10
  save @m.xdut.xom0.xmc2_{$n}.msky130_fd_pr__nfet_05v0_nvt[isub]
end

* PIN SWEEP
* A .dc starts every point cold under the HSPICE-compatible mode that sign-off
* selects, so the pin is stepped in time instead, from 0.7 V to 3.6 V by 50 mV
* every 2 ms, each step starting from the one before. The run is sampled every
* 1 ms: the even samples end a hold, the odd ones are halfway through it. The
* figure is left out when a hold still moves by 0.001 % of full scale, so an
* unsettled sweep fails the row. Only the ends of the holds are read, so trtol=100
* lets the step grow as fast as the solver allows.
option trtol=100
tran 1m 118m 0 1m
let pin = -i(vpin)
let pin_voltage = v(iled)
let cascode0 = v(xdut.xom0.cascgate)
let cascode1 = v(xdut.xom1.cascgate)
let cascode2 = v(xdut.xom2.cascgate)
let cascode3 = v(xdut.xom3.cascgate)
let substrate = 0
foreach n 01 02 03 04 05 06 07 08 09 10
  let substrate = substrate + abs(@m.xdut.xom0.xmc2_{$n}.msky130_fd_pr__nfet_05v0_nvt[isub])
end
linearize pin pin_voltage cascode0 cascode1 cascode2 cascode3 substrate
wrdata compliance_sweep.txt pin_voltage pin
let fs_max = vecmax(pin)
let fs_min = vecmin(pin)
let midway = pin[1,117]
let held = pin[2,118]
let sample = vector(117)
let same = 1 - (sample - 2*floor(sample/2))
let drift = vecmax(abs(held - midway)*same)/fs_min

* HOLD ENDS
* The cascode figures are read at the first and last hold ends, so the row is
* left out as well when those samples do not sit at 0.7 V and 3.6 V.
let lowest = pin_voltage[2]
let highest = pin_voltage[118]
let ends = 1
if abs(lowest - 0.7) gt 1e-6
  echo "compliance: the first hold ends at $&lowest V, not 0.7 V"
  let ends = 0
end
if abs(highest - 3.6) gt 1e-6
  echo "compliance: the last hold ends at $&highest V, not 3.6 V"
  let ends = 0
end

if drift lt 1e-5
  if ends eq 1
    let fs_shift_pct = (fs_max - fs_min)/fs_min*100
    print fs_max
    print fs_min
    print fs_shift_pct
  end
else
  echo "compliance: the pin current still moves by $&drift of full scale at the end of a hold"
end

* CASCODE GATE HEADROOM AT 0.7 V
if ends eq 1
  let headroom = $supply - cascode0[2]
  foreach k 1 2 3
    let other = $supply - cascode{$k}[2]
    if other lt headroom
      let headroom = other
    end
  end
  let mc2_gate_headroom_v = headroom
  print mc2_gate_headroom_v

* CASCODE SUBSTRATE CURRENT AT 3.6 V
* Impact ionisation in mirror 0's cascodes, from BSIM4's isub.
  let mc2_isub_ua = substrate[118]*1e6
  print mc2_isub_ua
end
.endc
.end
