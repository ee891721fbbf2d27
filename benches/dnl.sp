dnl: static linearity of the core at the mapping's boundary codes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../spice/bretrim.sp
.include ../tests/cases/led_model.sp
.param vdd=1.8 vled=3.6

* SOLVER
* The codes are swept as one transient, each from the state of the one before; see
* the sweep below. Gear integration damps the slow modes during the long holds
* where the trapezoidal rule rings, and KLU halves the time of the first point.
* Only a hold's settled end is read, so trtol=100 lets the step grow as fast as
* the solver allows and the path between codes is coarse; it halves the time
* points and moved no current by more than 1e-7 LSB at tt.
.option method=gear klu trtol=100

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
IREF IREF 0 16u
RREF IREF 0 20meg
VLED LEDSUP 0 {vled}
RLED LEDSUP ANODE 0.2
XLED ANODE ILED bretrim_led

* TRIM AT ITS DEFAULT CODE 16
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 {vdd}
RT0 T0 TRIM0 1k
RT1 T1 TRIM1 1k
RT2 T2 TRIM2 1k
RT3 T3 TRIM3 1k
RT4 T4 TRIM4 1k

* CODES AND SWITCH CONTROLS
.include dnl_codes.inc

.include mirror_trim.inc

XDUT VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ MTRIM0_0 MTRIM0_1 MTRIM0_2 MTRIM0_3 MTRIM0_4 MTRIM0_5 MTRIM0_6 MTRIM1_0 MTRIM1_1 MTRIM1_2 MTRIM1_3 MTRIM1_4 MTRIM1_5 MTRIM1_6 MTRIM2_0 MTRIM2_1 MTRIM2_2 MTRIM2_3 MTRIM2_4 MTRIM2_5 MTRIM2_6 MTRIM3_0 MTRIM3_1 MTRIM3_2 MTRIM3_3 MTRIM3_4 MTRIM3_5 MTRIM3_6
+ SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 SEG11 SEG12 SEG13 SEG14 SEG15
+ LSEL0_0 LSEL0_1 LSEL0_2 LSEL0_3 LSEL0_4 LSEL1_0 LSEL1_1 LSEL1_2 LSEL1_3 LSEL1_4
+ LSEL2_0 LSEL2_1 LSEL2_2 LSEL2_3 LSEL2_4 LSEL3_0 LSEL3_1 LSEL3_2 LSEL3_3 LSEL3_4
+ LSEL4_0 LSEL4_1 LSEL4_2 LSEL4_3 LSEL4_4 LSEL5_0 LSEL5_1 LSEL5_2 LSEL5_3 LSEL5_4
+ ILED bretrim_core

.control
set numdgt=10
shell rm -f dnl_sweep.txt

* PROBES
* The array's source nodes are read by name, because an extracted array renumbers
* its devices. Set the prefix to the extracted netlist's spelling (xdut.xar_ for a
* flattened core). The saturation voltages come from the input mirror, which stays
* a schematic: XU0 is the array's unit at the same current, and XCR runs at the
* segment cascode's current density with its source on the reference diode (nd).
set array = xdut.xar.
set groups = ( ns1 ns2 ns3 ns4 ns5 ns6 ns7 ns8 ns9 ns10 ns11 ns12 ns13 ns14 ns15 nb0 nb1 nb2 nb3 nb4 nb5 nspare )
set ends = ( s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 b0 b1 b2 b3 b4 b5 spare )
save index code vdd vled#branch xdut.xim.nd
save @m.xdut.xim.xu0.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xim.xcr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
foreach node $groups
  save {$array}{$node}
end
foreach node $ends
  save xdut.{$node}
end

* SWEEP
* A .dc over the index starts every point cold under the HSPICE-compatible mode
* that sign-off selects, and Newton does not converge from a neighbouring point
* on this core, so the codes are swept in time instead: 37 holds of 2 ms, by far
* longer than any settling, each read at its end as the operating point.
tran 1u 74m 0 1m

* TABLE
let pin = -vled#branch
let unit_vdsat = abs(@m.xdut.xim.xu0.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_vdsat = abs(@m.xdut.xim.xcr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let nd = v(xdut.xim.nd)
set columns = "index code pin vdd unit_vdsat cascode_vdsat nd"
foreach node $groups
  let {$node} = v({$array}{$node})
  set columns = "$columns $node"
end
foreach node $ends
  let {$node} = v(xdut.{$node})
  set columns = "$columns $node"
end
set wr_singlescale
set wr_vecnames
wrdata dnl_sweep.txt $columns
.endc
.end
