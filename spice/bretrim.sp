* The blocks come from their own files and the decoder from build/, through each bench.

.subckt bretrim_core
+ VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 MTRIM0_0 MTRIM0_1 MTRIM0_2 MTRIM0_3 MTRIM0_4 MTRIM0_5 MTRIM0_6 MTRIM1_0
+ MTRIM1_1 MTRIM1_2 MTRIM1_3 MTRIM1_4 MTRIM1_5 MTRIM1_6 MTRIM2_0 MTRIM2_1 MTRIM2_2 MTRIM2_3 MTRIM2_4 MTRIM2_5 MTRIM2_6 MTRIM3_0 MTRIM3_1 MTRIM3_2
+ MTRIM3_3 MTRIM3_4 MTRIM3_5 MTRIM3_6 SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 SEG11 SEG12
+ SEG13 SEG14 SEG15 LSEL0_0 LSEL0_1 LSEL0_2 LSEL0_3 LSEL0_4 LSEL1_0 LSEL1_1 LSEL1_2 LSEL1_3 LSEL1_4 LSEL2_0 LSEL2_1 LSEL2_2
+ LSEL2_3 LSEL2_4 LSEL3_0 LSEL3_1 LSEL3_2 LSEL3_3 LSEL3_4 LSEL4_0 LSEL4_1 LSEL4_2 LSEL4_3 LSEL4_4 LSEL5_0 LSEL5_1 LSEL5_2 LSEL5_3
+ LSEL5_4 ILED

* BIAS AND ARRAY
XIM VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBP VCP VRI bretrim_inmirror
XAR
+ VDD VSS VBP VCP S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12
+ S13 S14 S15 B0 B1 B2 B3 B4 B5 SPARE bretrim_array

* SWITCH ROW
XSW
+ VDD VSS S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14
+ S15 B0 B1 B2 B3 B4 B5 SPARE SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8
+ SEG9 SEG10 SEG11 SEG12 SEG13 SEG14 SEG15 LSEL0_0 LSEL0_1 LSEL0_2 LSEL0_3 LSEL0_4 LSEL1_0 LSEL1_1 LSEL1_2 LSEL1_3
+ LSEL1_4 LSEL2_0 LSEL2_1 LSEL2_2 LSEL2_3 LSEL2_4 LSEL3_0 LSEL3_1 LSEL3_2 LSEL3_3 LSEL3_4 LSEL4_0 LSEL4_1 LSEL4_2 LSEL4_3 LSEL4_4
+ LSEL5_0 LSEL5_1 LSEL5_2 LSEL5_3 LSEL5_4 IN0 IN1 IN2 IN3 D0 D1 D2 D3 bretrim_switches

* DUMP REGULATORS
XDR0 VDD VSS VBP IN0 D0 bretrim_dumpreg
XDR1 VDD VSS VBP IN1 D1 bretrim_dumpreg
XDR2 VDD VSS VBP IN2 D2 bretrim_dumpreg
XDR3 VDD VSS VBP IN3 D3 bretrim_dumpreg

* OUTPUT MIRRORS
XOM0 VDD VSS VBP VRI IN0 ILED MTRIM0_0 MTRIM0_1 MTRIM0_2 MTRIM0_3 MTRIM0_4 MTRIM0_5 MTRIM0_6 bretrim_outmirror
XOM1 VDD VSS VBP VRI IN1 ILED MTRIM1_0 MTRIM1_1 MTRIM1_2 MTRIM1_3 MTRIM1_4 MTRIM1_5 MTRIM1_6 bretrim_outmirror
XOM2 VDD VSS VBP VRI IN2 ILED MTRIM2_0 MTRIM2_1 MTRIM2_2 MTRIM2_3 MTRIM2_4 MTRIM2_5 MTRIM2_6 bretrim_outmirror
XOM3 VDD VSS VBP VRI IN3 ILED MTRIM3_0 MTRIM3_1 MTRIM3_2 MTRIM3_3 MTRIM3_4 MTRIM3_5 MTRIM3_6 bretrim_outmirror

* ESTIMATED WIRE LOADS
* The array's own wiring comes from its extraction. The IN and D buses are about
* 400 um with the switch drains on them, and the pin's route and pad about 1 pF.
CWIN0 IN0 VSS 80f
CWIN1 IN1 VSS 80f
CWIN2 IN2 VSS 80f
CWIN3 IN3 VSS 80f
CWD0 D0 VSS 80f
CWD1 D1 VSS 80f
CWD2 D2 VSS 80f
CWD3 D3 VSS 80f
CWVBP VBP VSS 200f
CWVCP VCP VSS 100f
CWVRI VRI VSS 150f
CWILED ILED VSS 1p
.ends

.subckt bretrim
+ VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 MTRIM0_0 MTRIM0_1 MTRIM0_2 MTRIM0_3 MTRIM0_4 MTRIM0_5 MTRIM0_6 MTRIM1_0
+ MTRIM1_1 MTRIM1_2 MTRIM1_3 MTRIM1_4 MTRIM1_5 MTRIM1_6 MTRIM2_0 MTRIM2_1 MTRIM2_2 MTRIM2_3 MTRIM2_4 MTRIM2_5 MTRIM2_6 MTRIM3_0 MTRIM3_1 MTRIM3_2
+ MTRIM3_3 MTRIM3_4 MTRIM3_5 MTRIM3_6 CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ ILED
XDEC
+ VDD VSS CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 SEG1 SEG2
+ SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 SEG11 SEG12 SEG13 SEG14 SEG15 LSEL0_0 LSEL0_1 LSEL0_2
+ LSEL0_3 LSEL0_4 LSEL1_0 LSEL1_1 LSEL1_2 LSEL1_3 LSEL1_4 LSEL2_0 LSEL2_1 LSEL2_2 LSEL2_3 LSEL2_4 LSEL3_0 LSEL3_1 LSEL3_2 LSEL3_3
+ LSEL3_4 LSEL4_0 LSEL4_1 LSEL4_2 LSEL4_3 LSEL4_4 LSEL5_0 LSEL5_1 LSEL5_2 LSEL5_3 LSEL5_4 bretrim_decoder
XCORE
+ VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 MTRIM0_0 MTRIM0_1 MTRIM0_2 MTRIM0_3 MTRIM0_4 MTRIM0_5 MTRIM0_6 MTRIM1_0
+ MTRIM1_1 MTRIM1_2 MTRIM1_3 MTRIM1_4 MTRIM1_5 MTRIM1_6 MTRIM2_0 MTRIM2_1 MTRIM2_2 MTRIM2_3 MTRIM2_4 MTRIM2_5 MTRIM2_6 MTRIM3_0 MTRIM3_1 MTRIM3_2
+ MTRIM3_3 MTRIM3_4 MTRIM3_5 MTRIM3_6 SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 SEG11 SEG12
+ SEG13 SEG14 SEG15 LSEL0_0 LSEL0_1 LSEL0_2 LSEL0_3 LSEL0_4 LSEL1_0 LSEL1_1 LSEL1_2 LSEL1_3 LSEL1_4 LSEL2_0 LSEL2_1 LSEL2_2
+ LSEL2_3 LSEL2_4 LSEL3_0 LSEL3_1 LSEL3_2 LSEL3_3 LSEL3_4 LSEL4_0 LSEL4_1 LSEL4_2 LSEL4_3 LSEL4_4 LSEL5_0 LSEL5_1 LSEL5_2 LSEL5_3
+ LSEL5_4 ILED bretrim_core
.ends
