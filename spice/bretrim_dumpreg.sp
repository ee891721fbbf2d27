* bretrim dump regulator

.subckt bretrim_dumpreg VDD VSS VBP IN D

* BIAS LEGS
XMT tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 nf=4 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4 uA tail, four unit fingers
XMK D VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 nf=8 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 uA keep-alive, eight unit fingers

* INPUT PAIR
XMA mirror D tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate on D, L 2 for gain
XMB gate IN tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMA

* MIRROR LOAD
XML1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Vgs near mid of the sink gate range, L 4 for matching
XML2 gate mirror VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XML1

* SINK
* A dump step of 256 units is taken up first by the Miller capacitor, which
* moves the sink gate with D before the pair can slew. The keep-alive leg is
* kept at 8 uA so that the gate swing from 264 uA down to idle stays small and
* D stays above 0.15 V after 256 to 0.
XMS D gate VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 264 uA below 0.8 V gate, small gate load

* COMPENSATION
XRZ gate zero VSS sky130_fd_pr__res_high_po_0p35 l=5 $ about 5 kohm, near 1/gm of the sink at 8 uA
XCC zero D sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, large against the sink gate
XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, slows the dump step and the sink-side crossover

.ends bretrim_dumpreg
