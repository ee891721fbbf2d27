compliance: full-scale current against the pin voltage at code 1023
.include ../spice/bretrim.sp
.param vdd=1.8

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
IREF IREF 0 16u
RREF IREF 0 20meg
VPIN ILED 0 0.7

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

XDUT VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 SEG11 SEG12 SEG13 SEG14 SEG15
+ LSEL0_0 LSEL0_1 LSEL0_2 LSEL0_3 LSEL0_4 LSEL1_0 LSEL1_1 LSEL1_2 LSEL1_3 LSEL1_4
+ LSEL2_0 LSEL2_1 LSEL2_2 LSEL2_3 LSEL2_4 LSEL3_0 LSEL3_1 LSEL3_2 LSEL3_3 LSEL3_4
+ LSEL4_0 LSEL4_1 LSEL4_2 LSEL4_3 LSEL4_4 LSEL5_0 LSEL5_1 LSEL5_2 LSEL5_3 LSEL5_4
+ ILED bretrim_core

.control
set numdgt=10
op
let rail = v(vdd)
set supply = "$&rail"

* CODE 1023
* Every segment on, the LSB sub-DAC on mirror 3.
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vseg$j dc = $supply
end
foreach i 0 1 2 3 4 5
  alter vlsel{$i}_3 dc = $supply
end

* PIN SWEEP
dc vpin 0.7 3.6 0.05
let pin = -i(vpin)
meas dc fs_max max pin
meas dc fs_min min pin
let fs_shift_pct = (fs_max - fs_min)/fs_min*100
print fs_shift_pct

* CASCODE GATE HEADROOM AT 0.7 V
alter vpin dc = 0.7
op
let headroom = $supply - v(xdut.xom0.cascgate)
foreach k 1 2 3
  let other = $supply - v(xdut.xom{$k}.cascgate)
  if other lt headroom
    let headroom = other
  end
end
let mc2_gate_headroom_v = headroom
print mc2_gate_headroom_v

* CASCODE SUBSTRATE CURRENT AT 3.6 V
* Impact ionisation in mirror 0's cascodes, from BSIM4's isub.
alter vpin dc = 3.6
op
let substrate = 0
foreach n 01 02 03 04 05 06 07 08 09 10
  let substrate = substrate + abs(@m.xdut.xom0.xmc2_{$n}.msky130_fd_pr__nfet_05v0_nvt[isub])
end
let mc2_isub_ua = substrate*1e6
print mc2_isub_ua
.endc
.end
