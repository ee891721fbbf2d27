* bretrim output mirror, 1:25 with regulated input and gain-boosted cascode

.subckt bretrim_outmirror_amp VDD VSS VBP POS NEG OUT

* INPUT PAIR
* Low-Vt pair, because the inputs sit at 0.35 to 0.5 V. The gate area is kept small:
* the pair's body is its tail, and a large pair kicked VRI by 100 mV on every step.
XPA folda POS tail tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; near weak inversion at 12 uA, L 1 for offset
XPB foldb NEG tail tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

XFC VDD VSS VBP tail folda foldb OUT bretrim_outmirror_fold
.ends bretrim_outmirror_amp

.subckt bretrim_outmirror_inamp VDD VSS VBP POS NEG FOLD SHUNT OUT

* INPUT PAIR
* The pair is degenerated while M1 carries little current, because the loop's
* second stage then has only M1's 30 uS against the gate line. SHUNT goes low once
* M1 carries about 10 uA (code 8 of the mirror at tt, by code 16 at ss_cold), and
* the shunts restore the full gm.
XPA folda POS srca tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as in the boost amplifier
XPB FOLD NEG srcb tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRDA tail srca VSS sky130_fd_pr__res_high_po_0p35 l=50 ; about 48 kohm, a fifth of the pair gm at code 0
XRDB tail srcb VSS sky130_fd_pr__res_high_po_0p35 l=50
XSHA srca SHUNT tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; its on resistance is far below XRDA
XSHB srcb SHUNT tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FOLD is the output branch's folding node, where the compensation capacitor lands.
XFC VDD VSS VBP tail folda FOLD OUT bretrim_outmirror_fold
.ends bretrim_outmirror_inamp

.subckt bretrim_outmirror_fold VDD VSS VBP TAIL FOLDA FOLDB OUT

* BIAS
XTAIL TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 24 units
XPBS sinkbias VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 units
XNBS sinkbias sinkbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:15 into the sinks
XPBC cascbias VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 units
XNBC cascbias cascbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; sink drains near 0.2 V

* FOLDED CASCODE
XNSA FOLDA sinkbias VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 30 uA, above the 24 uA tail
XNSB FOLDB sinkbias VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
XNCA loadcasc cascbias FOLDA VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; wide for a small Vgs over the 0.2 V sink drains
XNCB OUT cascbias FOLDB VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* CASCODED LOAD
* A plain lvt mirror gave 4 to 5 mV of systematic offset at ff_hot, where the
* output sits 0.8 V below the diode. XRL drops about 0.2 V to bias the cascodes.
XRL mirror loadcasc VSS sky130_fd_pr__res_high_po_0p35 l=11.5 ; about 11 kohm
XPMA loada mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; wide for a low Vsg at 1.62 V, L 2 for matching
XPMB loadb mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XPCA mirror loadcasc loada VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; as XPMA, so XRL alone sets its headroom
XPCB OUT loadcasc loadb VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
.ends bretrim_outmirror_fold

.subckt bretrim_outmirror VDD VSS VBP VRI IN OUT MTRIM0 MTRIM1 MTRIM2 MTRIM3 MTRIM4 MTRIM5 MTRIM6

* INPUT LOOP
XAIN VDD VSS VBP IN VRI fold shunt gate bretrim_outmirror_inamp
XM1 IN gate1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; mirror unit

* COMPENSATION
* Indirect compensation: CC feeds IN back into the amplifier's folding node, whose
* voltage does not move with the code. A Miller capacitor on the gate line took
* CC x 0.35 V onto its zero resistor at every step and left a 150 ns tail.
XCC IN fold sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF

* GAIN SWITCH
* A 1/16 replica of M1 pulls SHUNT low against one unit of current. It switches
* below 16 uA in M1, most likely because SHUNT sits well above M1's drain.
XGU shunt VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; one unit
XGR shunt gate1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/16 of M1

* PRE-BIAS
* Two array units, because the model takes the pre-bias as two units. A single W 3
* device carried 1.76 uA at tt, and the model's table then bent between its first
* two points into a 0.19 LSB dip over the first codes of every mirror's range.
XPREA IN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; one unit
XPREB IN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58

* SLEW ASSIST
* On a rising step IN runs up past the gate line, and this diode then charges the
* gate line with the step current itself. It is reverse biased whenever the loop
* holds IN at VRI. In the transient bench it carries up to 52 uA at ff_hot and
* 18 uA at tt, but under 1 uA at ss_cold, where IN stops about 0.16 V below VDD.
XSA gate gate IN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small, so it adds little to IN

* GATE LINE CLAMP
* After a full-scale fall the amplifier pulls the gate line towards VSS. The
* follower XCL holds it near a replica of M1 at 1/16 of the code-0 density, with
* an lvt reference against a standard-Vt clamp. This leaves XCL well short
* of conducting at code 0, so it carries under 1 nA there.
XCB1 clampmid VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two units in series, 0.5 uA
XCB2 clampref VBP clampmid VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCF clampref clampref replica VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, so the reference sits below the clamp's threshold
XCR1 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; four M1 units
XCR2 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XCR3 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XCR4 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XCL VDD clampref gate VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as XCF, standard Vt to stay off at code 0

* RATIO TRIM
* M1's gate hangs from the gate line through XRT, and a current through XRT sets an
* offset between M1 and M2 that cancels M1's threshold mismatch at every current.
* XRT sits on M1's side because M1's gate is small: on M2's side it split the 2.5 pF
* of M2's gates from the gate line and cost the input loop 14 degrees at ss_cold.
* Each bit steers its share of the DAC into one end of XRT or the other, and two
* fixed 4 uA sinks take half of the DAC's range from each end, so the input
* amplifier's output carries none of it. M2's gate sits (MTRIM / 16 - 4) uA x
* 2.45 kohm above M1's: 0.15 mV a step, zero near code 64, and a higher code
* raises the ratio.
XRT gate gate1 VSS sky130_fd_pr__res_high_po_0p35 l=1.5 ; about 2.45 kohm, with its contact heads

XTB0 VDD VSS MTRIM0 tsrc0 gate gate1 bretrim_outmirror_trimbit
XTB1 VDD VSS MTRIM1 tsrc1 gate gate1 bretrim_outmirror_trimbit
XTB2 VDD VSS MTRIM2 tsrc2 gate gate1 bretrim_outmirror_trimbit
XTB3 VDD VSS MTRIM3 tsrc3 gate gate1 bretrim_outmirror_trimbit
XTB4 VDD VSS MTRIM4 tsrc4 gate gate1 bretrim_outmirror_trimbit
XTB5 VDD VSS MTRIM5 tsrc5 gate gate1 bretrim_outmirror_trimbit
XTB6 VDD VSS MTRIM6 tsrc6 gate gate1 bretrim_outmirror_trimbit

XD0A ta1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; bit 0, sixteen units in series, 1/16 unit
XD0B ta2 VBP ta1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0C ta3 VBP ta2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0D ta4 VBP ta3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0E ta5 VBP ta4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0F ta6 VBP ta5 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0G ta7 VBP ta6 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0H ta8 VBP ta7 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0I ta9 VBP ta8 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0J ta10 VBP ta9 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0K ta11 VBP ta10 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0L ta12 VBP ta11 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0M ta13 VBP ta12 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0N ta14 VBP ta13 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0O ta15 VBP ta14 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0P tsrc0 VBP ta15 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD1A tb1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; bit 1, 1/8 unit
XD1B tb2 VBP tb1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD1C tb3 VBP tb2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD1D tb4 VBP tb3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD1E tb5 VBP tb4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD1F tb6 VBP tb5 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD1G tb7 VBP tb6 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD1H tsrc1 VBP tb7 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD2A tc1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; bit 2, 1/4 unit
XD2B tc2 VBP tc1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD2C tc3 VBP tc2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD2D tsrc2 VBP tc3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD3A td1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; bit 3, 1/2 unit
XD3B tsrc3 VBP td1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD4A tsrc4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; bit 4, one unit
XD5A tsrc5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; bit 5, two units
XD5B tsrc5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD6A tsrc6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; bit 6, four units
XD6B tsrc6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD6C tsrc6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD6D tsrc6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58

* The DAC's seven bits give 127/16 units against the sinks' 8, so M2's gate sat half a
* step above M1's at code 64, and the sinks' pull over the sources at the gate line's
* voltage added as much again: 0.24 to 0.33 mV at tt, which bowed every trimmed
* mirror. An eighth of a unit into gate1 puts code 64 within 0.1 mV of zero.
XC0A tf1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; eight units in series, 1/8 unit
XC0B tf2 VBP tf1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC0C tf3 VBP tf2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC0D tf4 VBP tf3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC0E tf5 VBP tf4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC0F tf6 VBP tf5 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC0G tf7 VBP tf6 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC0H gate1 VBP tf7 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58

XSBA sinkref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two units, as the DAC's own
XSBB sinkref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSN sinkref sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long, for its 1/f noise at the pin and to hold the sinks over the gate line's swing
XSK1 gate sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two copies a sink, 4 uA
XSK2 gate sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSK3 gate1 sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSK4 gate1 sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT GATE FILTER
* M2's gates hang from the gate line through XRF. At the end of a rising slew the
* gate line overshoots for a few nanoseconds while M1 takes the charge on IN back,
* and M2 now sees that through XRF and its own 2.5 pF. XCG puts back on the gate
* line the capacitance that XRF hides from the input amplifier near the loop's
* crossover, which keeps the input loop's margin.
XRF gate gate2 VSS sky130_fd_pr__res_high_po_0p35 l=3 ; about 4 kohm: 2.7 to 3.7 kohm at ss_cold left a dip that stretched the rise to 122 ns, and more slows the ff_hot rise
XCG gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF, near M2's gate: a 5.3 kohm filter without it left the input loop 30 degrees at ss_cold

* OUTPUT UNITS
* One instance per unit so that mismatch is drawn for each.
XM2_01 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 25 copies of M1
XM2_02 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_03 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_04 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_05 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_06 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_07 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_08 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_09 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_10 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_11 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_12 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_13 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_14 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_15 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_16 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_17 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_18 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_19 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_20 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_21 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_22 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_23 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_24 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_25 mdrain gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* CASCODE GATE FOLLOWER
* On a rise the boost amplifier slews the cascode gate over about 50 ns, so M2's
* drain dips by about 0.2 V and then recovers. The recovery pushes charge through
* M2's gate-drain capacitance into the gate line, and M2 overshoots.
* XCFW lifts the cascode gate from IN, which runs up by about 1 V while the input
* loop slews, with 24 uA (ss_cold) to 244 uA (ff_hot) at its peak. At rest IN sits
* at VRI, below the cascode gate, and XCFW is off.
XCFW VDD IN cascgate VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; W 20, since W 40 lifted no further in a block run

* BOOSTED CASCODE
* Native 5 V device: a g5v0d10v5 cascode needs about VRI + 1.15 V on its gate at
* ss_cold and 6.45 mA even at 6 mm width, which 1.62 V cannot supply.
XABOOST VDD VSS VBP VRI mdrain cascgate bretrim_outmirror_amp
XMC2_01 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 ; 1 mm total, L 1 um against impact ionisation
XMC2_02 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMC2_03 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMC2_04 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMC2_05 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMC2_06 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMC2_07 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMC2_08 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMC2_09 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMC2_10 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

.ends bretrim_outmirror

.subckt bretrim_outmirror_trimbit VDD VSS MTRIM SRC UP DOWN
XI1 bar MTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum inverter
XI2 bar MTRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSU UP bar SRC VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, so it passes a gate line of 0.5 to 1.1 V
XSD DOWN MTRIM SRC VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
