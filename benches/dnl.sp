dnl: static linearity of the core at the mapping's boundary codes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../spice/bretrim.sp
.include ../tests/cases/led_model.sp
.param vdd=1.8 vled=3.6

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

* SWITCH CONTROLS
* Static levels through 1 kohm stand in for the decoder's registers.
.include switch_sources.inc

XDUT VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 SEG11 SEG12 SEG13 SEG14 SEG15
+ LSEL0_0 LSEL0_1 LSEL0_2 LSEL0_3 LSEL0_4 LSEL1_0 LSEL1_1 LSEL1_2 LSEL1_3 LSEL1_4
+ LSEL2_0 LSEL2_1 LSEL2_2 LSEL2_3 LSEL2_4 LSEL3_0 LSEL3_1 LSEL3_2 LSEL3_3 LSEL3_4
+ LSEL4_0 LSEL4_1 LSEL4_2 LSEL4_3 LSEL4_4 LSEL5_0 LSEL5_1 LSEL5_2 LSEL5_3 LSEL5_4
+ ILED bretrim_core

.control
set numdgt=10
shell rm -f dnl_currents.txt
op
let rail = v(vdd)
set supply = "$&rail"

* CODES
* Full scale and zero first, then both sides of the carry, of every 64-code
* boundary and of each handoff's first LSB.
foreach code 0 1023 31 32 63 64 127 128 191 192 255 256 257 319 320 383 384 447 448 511 512 513 575 576 639 640 703 704 767 768 769 831 832 895 896 959 960
  let msb = floor($code/64)
  let lsb = $code - 64*msb
  let mirror = floor(msb/4)
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = $supply*(msb ge $j)
    alter vseg$j dc = $&level
  end
  foreach i 0 1 2 3 4 5
    let bit = floor(lsb/2^$i) - 2*floor(lsb/2^($i+1))
    foreach k 0 1 2 3
      let level = $supply*bit*(mirror eq $k)
      alter vlsel{$i}_{$k} dc = $&level
    end
    let level = $supply*(1 - bit)
    alter vlsel{$i}_4 dc = $&level
  end
  op
  let pin = -i(vled)
  echo $code $&pin >> dnl_currents.txt

  * PMOS STACK MARGIN
  * Segment 1's unit, cascode and switch, at the two ends of the range.
  if ($code eq 0) | ($code eq 1023)
    let unit = abs(@m.xdut.xar.xu_r00_c00.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xar.xu_r00_c00.msky130_fd_pr__pfet_01v8[vdsat])
    let cascode = abs(@m.xdut.xar.xcs15.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xar.xcs15.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo margin $code $&unit $&cascode >> dnl_currents.txt
  end
end
.endc
.end
