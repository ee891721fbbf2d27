* two-pole amplifier in unity feedback, loop gain 1000 with poles at 1 kHz and 1 MHz
G1 0 N1 INP DRV 1m
R1 N1 0 1meg
C1 N1 0 159.15p
G2 0 N2 N1 0 1m
R2 N2 0 1k
C2 N2 0 159.15p
E3 OUT 0 N2 0 SIGN
VI PL OUT DC 0 AC 0
II 0 PL DC 0 AC 0
RL PL DRV 1
VIN INP 0 0.5
