* bretrim output mirror, 1:25 with regulated input and gain-boosted cascode

.subckt bretrim_outmirror_amp VDD VSS VBP POS NEG OUT

* BIAS
XTAIL tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 24 units
XPBS sinkbias VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 units
XNBS sinkbias sinkbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:15 into the sinks
XPBC cascbias VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 units
XNBC cascbias cascbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; sink drains near 0.2 V

* INPUT PAIR
* Low-Vt pair, because the inputs sit at 0.35 to 0.5 V. The gate area is kept small:
* the pair's body is its tail, and a large pair kicked VRI by 100 mV on every step.
XPA folda POS tail tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; near weak inversion at 12 uA, L 1 for offset
XPB foldb NEG tail tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* FOLDED CASCODE
XNSA folda sinkbias VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 30 uA, above the 24 uA tail
XNSB foldb sinkbias VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
XNCA loadcasc cascbias folda VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; wide for a small Vgs over the 0.2 V sink drains
XNCB OUT cascbias foldb VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* CASCODED LOAD
* A plain lvt mirror gave 4 to 5 mV of systematic offset at ff_hot, where the
* output sits 0.8 V below the diode. XRL drops about 0.2 V to bias the cascodes.
XRL mirror loadcasc VSS sky130_fd_pr__res_high_po_0p35 l=11.5 ; about 11 kohm
XPMA loada mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; wide for a low Vsg at 1.62 V, L 2 for matching
XPMB loadb mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XPCA mirror loadcasc loada VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; as XPMA, so XRL alone sets its headroom
XPCB OUT loadcasc loadb VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
.ends bretrim_outmirror_amp

.subckt bretrim_outmirror_inamp VDD VSS VBP POS NEG FOLD SHUNT OUT

* BIAS
XTAIL tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 24 units
XPBS sinkbias VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 units
XNBS sinkbias sinkbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:15 into the sinks
XPBC cascbias VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 units
XNBC cascbias cascbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; sink drains near 0.2 V

* INPUT PAIR
* The pair is degenerated while M1 carries little current, because the loop's
* second stage then has only M1's 30 uS against the gate line. SHUNT goes low once
* M1 carries about 10 uA (code 8 of the mirror at tt, by code 16 at ss_cold), and
* the shunts restore the full gm.
XPA folda POS srca tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; near weak inversion at 12 uA, L 1 for offset
XPB FOLD NEG srcb tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRDA tail srca VSS sky130_fd_pr__res_high_po_0p35 l=50 ; about 48 kohm, a fifth of the pair gm at code 0
XRDB tail srcb VSS sky130_fd_pr__res_high_po_0p35 l=50
XSHA srca SHUNT tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; its on resistance is far below XRDA
XSHB srcb SHUNT tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FOLDED CASCODE
* FOLD is the output branch's folding node, where the compensation capacitor lands.
XNSA folda sinkbias VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 30 uA, above the 24 uA tail
XNSB FOLD sinkbias VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
XNCA loadcasc cascbias folda VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; wide for a small Vgs over the 0.2 V sink drains
XNCB OUT cascbias FOLD VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* CASCODED LOAD
XRL mirror loadcasc VSS sky130_fd_pr__res_high_po_0p35 l=11.5 ; about 11 kohm, as in the boost amplifier
XPMA loada mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; wide for a low Vsg at 1.62 V, L 2 for matching
XPMB loadb mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XPCA mirror loadcasc loada VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; as XPMA, so XRL alone sets its headroom
XPCB OUT loadcasc loadb VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
.ends bretrim_outmirror_inamp

.subckt bretrim_outmirror VDD VSS VBP VRI IN OUT

* INPUT LOOP
XAIN VDD VSS VBP IN VRI fold shunt gate bretrim_outmirror_inamp
XM1 IN gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; mirror unit

* COMPENSATION
* Indirect compensation: CC feeds IN back into the amplifier's folding node, whose
* voltage does not move with the code. A Miller capacitor on the gate line took
* CC x 0.35 V onto its zero resistor at every step and left a 150 ns tail.
XCC IN fold sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF

* GAIN SWITCH
* A 1/16 replica of M1 pulls SHUNT low against one unit of current. It switches
* below 16 uA in M1, most likely because SHUNT sits well above M1's drain.
XGU shunt VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; one unit
XGR shunt gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/16 of M1

* PRE-BIAS
XPRE IN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 units

* SLEW ASSIST
* On a rising step IN runs up past the gate line, and this diode then charges the
* gate line with the step current itself. It is reverse biased whenever the loop
* holds IN at VRI.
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

* OUTPUT UNITS
* One instance per unit so that mismatch is drawn for each.
XM2_01 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 25 copies of M1
XM2_02 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_03 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_04 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_05 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_06 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_07 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_08 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_09 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_10 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_11 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_12 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_13 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_14 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_15 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_16 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_17 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_18 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_19 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_20 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_21 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_22 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_23 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_24 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2_25 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* CASCODE GATE FOLLOWER
* On a rise the gate line settles within about 30 ns, but the boost amplifier slews
* the cascode gate over 50 ns. XCFW lifts the cascode gate to an lvt threshold below
* the gate line and stays off once the boost amplifier has set it about 0.13 V higher.
XCFW VDD gate cascgate VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; a few nA at rest, hundreds of uA on a step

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
