* bretrim output mirror, 1:25 with regulated input and gain-boosted cascode

.subckt bretrim_outmirror_amp VDD VSS VBP POS NEG OUT

* BIAS
XTAIL tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 8 units
XPBS sinkbias VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 units
XNBS sinkbias sinkbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1:5 into the sinks
XPBC cascbias VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 units
XNBC cascbias cascbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; starved diode puts the sink drains near 0.3 V

* INPUT PAIR
* Low-Vt pair, because the inputs sit at 0.35 to 0.5 V and the tail must stay saturated at 1.62 V.
XPA folda POS tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; weak inversion, long for offset
XPB foldb NEG tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* FOLDED CASCODE
XNSA folda sinkbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 uA, more than half the tail
XNSB foldb sinkbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNCA mirror cascbias folda VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide for a small Vgs
XNCB OUT cascbias foldb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPMA mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low Vsg keeps the NMOS cascodes saturated at ss
XPMB OUT mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bretrim_outmirror_amp

.subckt bretrim_outmirror VDD VSS VBP VRI IN OUT

* INPUT LOOP
XAIN VDD VSS VBP IN VRI gate bretrim_outmirror_amp
XM1 IN gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6 ; mirror unit

* Miller compensation around M1. The 86 kohm zero resistor holds the phase margin
* at 2 uA, where M1 has only about 35 uS.
XRZ IN comp VSS sky130_fd_pr__res_high_po_0p35 l=90 ; about 86 kohm
XCC comp gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF

* PRE-BIAS
XPRE IN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.9 as=0.9 pd=6.6 ps=6.6 ; 2 units

* GATE LINE CLAMP
* After a full-scale fall the amplifier would pull the gate line to VSS. The follower
* holds it at a replica of M1 at about 0.4 uA, so the next rise starts from rest.
XCB clampref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; 1 unit
XCF clampref clampref replica VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XCL
XCR1 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6 ; two M1 units at half density
XCR2 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XCL VDD clampref gate VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT UNITS
* One instance per unit so that mismatch is drawn for each.
XM2_01 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6 ; 25 copies of M1
XM2_02 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_03 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_04 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_05 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_06 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_07 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_08 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_09 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_10 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_11 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_12 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_13 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_14 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_15 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_16 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_17 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_18 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_19 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_20 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_21 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_22 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_23 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_24 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM2_25 mdrain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6

* BOOSTED CASCODE
* Native 5 V device: a g5v0d10v5 cascode needs about VRI + 1.15 V on its gate at
* ss_cold and 6.45 mA even at 6 mm width, which 1.62 V cannot supply.
XABOOST VDD VSS VBP VRI mdrain cascgate bretrim_outmirror_amp
XMC2_01 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200 ps=200 ; 1 mm total, L 1 um against impact ionisation
XMC2_02 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200 ps=200
XMC2_03 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200 ps=200
XMC2_04 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200 ps=200
XMC2_05 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200 ps=200
XMC2_06 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200 ps=200
XMC2_07 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200 ps=200
XMC2_08 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200 ps=200
XMC2_09 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200 ps=200
XMC2_10 OUT cascgate mdrain VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200 ps=200

.ends bretrim_outmirror
