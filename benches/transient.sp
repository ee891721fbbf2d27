transient: the whole macro with its gate-level decoder, settling and full scale
.include ../spice/bretrim.sp
.include ../build/bretrim_decoder.sp
.include ../tests/cases/led_model.sp
.param vdd=1.8 vled=3.6
* The standard cells' inner nodes hold less charge than ngspice's default
* tolerance, so a step can cross a clock edge and leave a flop in its old state.
* With the default, one mismatch draw at ff with high R and C loaded part of the
* code one clock late at every rise, and 1e-15 loads it at the first edge. The
* default also read core power at ff_hot 0.2 % low, because it resolves less of
* the supply current at the clock edges.
.option klu chgtol=1e-15

* TIMELINE
* The clock rises at every multiple of 100 ns and CODE moves 50 ns before the
* edge that loads it. Each step is timed from that edge: a rise from rest, a
* fall, a rise long after the fall, rises one and two clocks after a fall, and
* a last fall, then full scale. The operating point is already the rest at
* code 0, so the first rise is loaded by the first edge after reset.
.param rise_a=200n fall_a=600n rise_b=1000n fall_b=1400n rise_c=1500n
.param fall_c=1900n rise_d=2100n fall_d=2500n full=2900n stop=3300n
.csparam rise_a={rise_a} fall_a={fall_a} rise_b={rise_b} fall_b={fall_b} rise_c={rise_c}
.csparam fall_c={fall_c} rise_d={rise_d} fall_d={fall_d} full={full} stop={stop}

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
IREF IREF 0 16u
RREF IREF 0 20meg
VLED LEDSUP 0 {vled}
RLED LEDSUP ANODE 0.2
XLED ANODE ILED bretrim_led

* TRIM AT ITS DEFAULT CODE 16
VT0 T0 0 0
VT4 T4 0 {vdd}
RT0 T0 TRIM0 1k
RT1 T0 TRIM1 1k
RT2 T0 TRIM2 1k
RT3 T0 TRIM3 1k
RT4 T4 TRIM4 1k

* CLOCK, RESET AND CODE
* 1 ns edges through 100 ohm, as from the sensor's digital core.
VCLK NCLK 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
RCLK NCLK CLK 100
VRST NRST 0 PWL(0 0 130n 0 131n {vdd})
RRST NRST RST_N 100
VLOW NLOW 0 PWL(0 0
+ {rise_a-50n} 0 {rise_a-49n} {vdd} {fall_a-50n} {vdd} {fall_a-49n} 0
+ {rise_b-50n} 0 {rise_b-49n} {vdd} {fall_b-50n} {vdd} {fall_b-49n} 0
+ {rise_c-50n} 0 {rise_c-49n} {vdd} {fall_c-50n} {vdd} {fall_c-49n} 0
+ {rise_d-50n} 0 {rise_d-49n} {vdd} {fall_d-50n} {vdd} {fall_d-49n} 0
+ {full-50n} 0 {full-49n} {vdd})
VHIGH NHIGH 0 PWL(0 0 {full-50n} 0 {full-49n} {vdd})
RC0 NLOW CODE0 100
RC1 NLOW CODE1 100
RC2 NLOW CODE2 100
RC3 NLOW CODE3 100
RC4 NLOW CODE4 100
RC5 NLOW CODE5 100
RC6 NLOW CODE6 100
RC7 NLOW CODE7 100
RC8 NHIGH CODE8 100
RC9 NHIGH CODE9 100

.include mirror_trim.inc

XDUT VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ MTRIM0_0 MTRIM0_1 MTRIM0_2 MTRIM0_3 MTRIM0_4 MTRIM0_5 MTRIM0_6 MTRIM1_0 MTRIM1_1 MTRIM1_2 MTRIM1_3 MTRIM1_4 MTRIM1_5 MTRIM1_6 MTRIM2_0 MTRIM2_1 MTRIM2_2 MTRIM2_3 MTRIM2_4 MTRIM2_5 MTRIM2_6 MTRIM3_0 MTRIM3_1 MTRIM3_2 MTRIM3_3 MTRIM3_4 MTRIM3_5 MTRIM3_6 CLK RST_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 ILED bretrim

* SAVED SIGNALS
* The LED junction's own current makes the light. The pin's current also charges
* the LED model's 50 pF, so both are written. Mirror 0 carries every rise, and
* its nodes are kept for reading a rise apart.
.save i(vled) i(vdd) v(iled) v(vdd) @d.xled.dj[id]
.save v(xdut.xcore.in0) v(xdut.xcore.vri) v(xdut.xcore.xom0.gate) v(xdut.xcore.xom0.gate1)
.save v(xdut.xcore.xom0.cascgate) v(xdut.xcore.xom0.mdrain) v(xdut.xcore.xom0.fold)
.save @m.xdut.xcore.xom0.xcfw.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xcore.xom0.xsa.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xcore.xom0.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set numdgt=10
* Steps of up to 1.5 ns moved no settle time by more than 0.3 ns and no figure
* in % by more than 0.02 points from a run with steps of up to 1 ns without KLU,
* at tt, ss_cold and ff_hot, in about half its time.
tran 0.2n $&stop 0 1.5n
let led_current = -i(vled)
let idd = -i(vdd)
let junction = @d.xled.dj[id]
wrdata transient_wave.txt led_current idd v(iled) junction
let follower = @m.xdut.xcore.xom0.xcfw.msky130_fd_pr__nfet_01v8_lvt[id]
let assist = -@m.xdut.xcore.xom0.xsa.msky130_fd_pr__pfet_01v8_lvt[id]
let m1 = @m.xdut.xcore.xom0.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata transient_mirror0.txt v(xdut.xcore.in0) v(xdut.xcore.vri) v(xdut.xcore.xom0.gate) v(xdut.xcore.xom0.gate1) v(xdut.xcore.xom0.cascgate) v(xdut.xcore.xom0.mdrain) v(xdut.xcore.xom0.fold) follower assist m1
shell rm -f transient_steps.txt
let rail = v(vdd)[0]
echo supply $&rail >> transient_steps.txt
echo rise $&rise_a $&fall_a >> transient_steps.txt
echo fall $&fall_a $&rise_b >> transient_steps.txt
echo rise $&rise_b $&fall_b >> transient_steps.txt
echo rise $&rise_c $&fall_c >> transient_steps.txt
echo rise $&rise_d $&fall_d >> transient_steps.txt
echo fall $&fall_d $&full >> transient_steps.txt
echo full $&full $&stop >> transient_steps.txt
.endc
.end
