* bretrim dump regulator

.subckt bretrim_dumpreg VDD VSS VBP IN D

* BIAS LEGS
XMT tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 nf=2 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 uA tail, two unit fingers
XMK D VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 nf=2 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 uA keep-alive, two unit fingers

* INPUT PAIR
* The tail is kept at 2 uA so that the pair's gm (about 20 uS) stays below the sink's gm at 2 uA.
* A larger gm1 puts the nulling-resistor zero under crossover at 258 uA, and a tail above the
* keep-alive current lets the slewing pair drag D down through the Miller capacitor.
XMA mirror D tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate on D, L 2 for gain
XMB gate IN tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMA

* MIRROR LOAD
XML1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Vgs near mid of the sink gate range
XML2 gate mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XML1

* SINK
XMS D gate VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 258 uA below 0.8 V gate, short L for low gate load

* MILLER COMPENSATION
XRZ gate zero VSS sky130_fd_pr__res_high_po_0p35 l=20 $ about 21 kohm, near 1/gm of the sink at 2 uA
XCC zero D sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 0.17 pF, crossover near 10 MHz

.ends bretrim_dumpreg
