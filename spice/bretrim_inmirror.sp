.subckt bretrim_inmirror VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBP VCP VRI

* REFERENCE DIODE
* Fourteen units and one eighth-unit stack are always in the diode. With
* TRIM = 16 the switched fractions add 1.875 units, so the diode is exactly
* 16 units wide and each array unit copies IREF / 16 = 1 uA.
XU0  ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit, as in the array
XU1  ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU2  ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU3  ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU4  ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU5  ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU6  ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU7  ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU8  ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU9  ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU10 ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU11 ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU12 ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU13 ND IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF0A FA1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ eight units in series, 1/8 unit
XF0B FA2 IREF FA1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF0C FA3 IREF FA2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF0D FA4 IREF FA3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF0E FA5 IREF FA4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF0F FA6 IREF FA5 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF0G FA7 IREF FA6 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF0H ND  IREF FA7 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Reference cascode at the segment cascode's current density (16 uA in 4 um
* against 64 uA in 16 um), so ND sits where the array's unit drains sit.
XCR IREF VCP ND VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBP is taken through a poly resistor so that the array's gate line
* (about 100 pF) filters what the IREF pin brings in.
XRF IREF VBP VSS sky130_fd_pr__res_high_po_0p35 l=10

* TRIM FRACTIONS
* A set TRIM bit takes its fraction out of the diode (gate to VDD), so a
* higher TRIM code gives a larger unit current: 1/8 unit a step.
XT0 VDD VSS TRIM0 G0 IREF bretrim_inmirror_trimgate
XT1 VDD VSS TRIM1 G1 IREF bretrim_inmirror_trimgate
XT2 VDD VSS TRIM2 G2 IREF bretrim_inmirror_trimgate
XT3 VDD VSS TRIM3 G3 IREF bretrim_inmirror_trimgate
XT4 VDD VSS TRIM4 G4 IREF bretrim_inmirror_trimgate

XB0A TB1 G0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 0, 1/8 unit
XB0B TB2 G0 TB1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB0C TB3 G0 TB2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB0D TB4 G0 TB3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB0E TB5 G0 TB4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB0F TB6 G0 TB5 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB0G TB7 G0 TB6 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB0H ND  G0 TB7 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB1A TC1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 1, 1/4 unit
XB1B TC2 G1 TC1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB1C TC3 G1 TC2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB1D ND  G1 TC3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB2A TD1 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 2, 1/2 unit
XB2B ND  G2 TD1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB3A ND  G3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 3, one unit
XB4A ND  G4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 4, two units
XB4B ND  G4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58

* BIAS LEGS
* VRI: four units into a poly resistor, 4 uA x 120 kohm = 0.4 V at tt.
XL1  NR  IREF VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four units
XRR  NR  VRI VSS sky130_fd_pr__res_high_po_0p35 l=2 $ isolates VRI's bypass from the leg
XRV  NR  VSS VSS sky130_fd_pr__res_high_po_0p35 l=125 $ about 120 kohm, VRI near 0.4 V
XCV  VRI VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds VRI against the amplifiers' kick

* VCP: a weak lvt diode sits 0.4 to 0.55 V deeper than the array cascodes at
* their density, which leaves each unit that much Vsd.
XL2  NB  IREF VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four units
XNB  NB  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink diode
XNC  VCP NB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA sink
XDC  VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets VCP; W/L sized so that unit and cascode share the headroom at 1.62 V evenly
XCC  VCP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends

.subckt bretrim_inmirror_trimgate VDD VSS TRIM G REF
XI1 TB TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XI2 TB TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1 G TB REF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes REF while the fraction is in
XP2 G TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks the gate at VDD
.ends
