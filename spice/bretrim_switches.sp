.subckt bretrim_switches VDD VSS S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 B0 B1 B2 B3 B4 B5 SPARE SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 SEG11 SEG12 SEG13 SEG14 SEG15 LSEL0_0 LSEL0_1 LSEL0_2 LSEL0_3 LSEL0_4 LSEL1_0 LSEL1_1 LSEL1_2 LSEL1_3 LSEL1_4 LSEL2_0 LSEL2_1 LSEL2_2 LSEL2_3 LSEL2_4 LSEL3_0 LSEL3_1 LSEL3_2 LSEL3_3 LSEL3_4 LSEL4_0 LSEL4_1 LSEL4_2 LSEL4_3 LSEL4_4 LSEL5_0 LSEL5_1 LSEL5_2 LSEL5_3 LSEL5_4 IN0 IN1 IN2 IN3 D0 D1 D2 D3

* SEGMENTS
* Segment j always belongs to mirror (j-1)/4: its pair goes to that mirror's IN or D.
XS1 VDD VSS SEG1 S1 IN0 D0 bretrim_switches_pair
XS2 VDD VSS SEG2 S2 IN0 D0 bretrim_switches_pair
XS3 VDD VSS SEG3 S3 IN0 D0 bretrim_switches_pair
XS4 VDD VSS SEG4 S4 IN0 D0 bretrim_switches_pair
XS5 VDD VSS SEG5 S5 IN1 D1 bretrim_switches_pair
XS6 VDD VSS SEG6 S6 IN1 D1 bretrim_switches_pair
XS7 VDD VSS SEG7 S7 IN1 D1 bretrim_switches_pair
XS8 VDD VSS SEG8 S8 IN1 D1 bretrim_switches_pair
XS9 VDD VSS SEG9 S9 IN2 D2 bretrim_switches_pair
XS10 VDD VSS SEG10 S10 IN2 D2 bretrim_switches_pair
XS11 VDD VSS SEG11 S11 IN2 D2 bretrim_switches_pair
XS12 VDD VSS SEG12 S12 IN2 D2 bretrim_switches_pair
XS13 VDD VSS SEG13 S13 IN3 D3 bretrim_switches_pair
XS14 VDD VSS SEG14 S14 IN3 D3 bretrim_switches_pair
XS15 VDD VSS SEG15 S15 IN3 D3 bretrim_switches_pair

* LSB BITS
* Five ways a bit: IN0 to IN3 for the mirror that the next segment joins, D3 when off.
* Switch width follows the bit's current, as the array's cascodes do.
XB0_0 VDD VSS LSEL0_0 B0 IN0 bretrim_switches_way w=0.5
XB0_1 VDD VSS LSEL0_1 B0 IN1 bretrim_switches_way w=0.5
XB0_2 VDD VSS LSEL0_2 B0 IN2 bretrim_switches_way w=0.5
XB0_3 VDD VSS LSEL0_3 B0 IN3 bretrim_switches_way w=0.5
XB0_4 VDD VSS LSEL0_4 B0 D3 bretrim_switches_way w=0.5
XB1_0 VDD VSS LSEL1_0 B1 IN0 bretrim_switches_way w=0.5
XB1_1 VDD VSS LSEL1_1 B1 IN1 bretrim_switches_way w=0.5
XB1_2 VDD VSS LSEL1_2 B1 IN2 bretrim_switches_way w=0.5
XB1_3 VDD VSS LSEL1_3 B1 IN3 bretrim_switches_way w=0.5
XB1_4 VDD VSS LSEL1_4 B1 D3 bretrim_switches_way w=0.5
XB2_0 VDD VSS LSEL2_0 B2 IN0 bretrim_switches_way w=1
XB2_1 VDD VSS LSEL2_1 B2 IN1 bretrim_switches_way w=1
XB2_2 VDD VSS LSEL2_2 B2 IN2 bretrim_switches_way w=1
XB2_3 VDD VSS LSEL2_3 B2 IN3 bretrim_switches_way w=1
XB2_4 VDD VSS LSEL2_4 B2 D3 bretrim_switches_way w=1
XB3_0 VDD VSS LSEL3_0 B3 IN0 bretrim_switches_way w=2
XB3_1 VDD VSS LSEL3_1 B3 IN1 bretrim_switches_way w=2
XB3_2 VDD VSS LSEL3_2 B3 IN2 bretrim_switches_way w=2
XB3_3 VDD VSS LSEL3_3 B3 IN3 bretrim_switches_way w=2
XB3_4 VDD VSS LSEL3_4 B3 D3 bretrim_switches_way w=2
XB4_0 VDD VSS LSEL4_0 B4 IN0 bretrim_switches_way w=4
XB4_1 VDD VSS LSEL4_1 B4 IN1 bretrim_switches_way w=4
XB4_2 VDD VSS LSEL4_2 B4 IN2 bretrim_switches_way w=4
XB4_3 VDD VSS LSEL4_3 B4 IN3 bretrim_switches_way w=4
XB4_4 VDD VSS LSEL4_4 B4 D3 bretrim_switches_way w=4
XB5_0 VDD VSS LSEL5_0 B5 IN0 bretrim_switches_way w=8
XB5_1 VDD VSS LSEL5_1 B5 IN1 bretrim_switches_way w=8
XB5_2 VDD VSS LSEL5_2 B5 IN2 bretrim_switches_way w=8
XB5_3 VDD VSS LSEL5_3 B5 IN3 bretrim_switches_way w=8
XB5_4 VDD VSS LSEL5_4 B5 D3 bretrim_switches_way w=8

* SPARE
* Always on into D3, through a switch like the others so that its cascode sees the same drop.
XSP D3 VSS SPARE SPARE sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* One segment's two-way switch. The drivers are skewed (strong pull-down, weak
* pull-up), so the gate that turns on falls before the other one rises: the two
* gates cross low and the segment always has a path while it moves.
.subckt bretrim_switches_pair VDD VSS SEL SRC IN D
XN1 SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ plain inverter
XP1 SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 GIN SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-on
XP2 GIN SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow turn-off, about 5 ns
XN3 GD SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 GD SELB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Bodies sit on the common source, in a well of their own, so the on switch
* has no body effect and its source stays low enough for the cascode above.
XSI IN GIN SRC SRC sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 64 uA at Vsg near 0.8 V, ss_cold
XSD D GD SRC SRC sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

* One way of an LSB bit, on while SEL is high.
.subckt bretrim_switches_way VDD VSS SEL SRC OUT w=1
XN1 G SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-on
XP1 G SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow turn-off
XS OUT G SRC SRC sky130_fd_pr__pfet_01v8_lvt w={w} l=0.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} $ width as the bit's cascode
.ends
