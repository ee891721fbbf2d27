VSEG1 NSEG1 0 0
RSEG1 NSEG1 SEG1 1k
VSEG2 NSEG2 0 0
RSEG2 NSEG2 SEG2 1k
VSEG3 NSEG3 0 0
RSEG3 NSEG3 SEG3 1k
VSEG4 NSEG4 0 0
RSEG4 NSEG4 SEG4 1k
VSEG5 NSEG5 0 0
RSEG5 NSEG5 SEG5 1k
VSEG6 NSEG6 0 0
RSEG6 NSEG6 SEG6 1k
VSEG7 NSEG7 0 0
RSEG7 NSEG7 SEG7 1k
VSEG8 NSEG8 0 0
RSEG8 NSEG8 SEG8 1k
VSEG9 NSEG9 0 0
RSEG9 NSEG9 SEG9 1k
VSEG10 NSEG10 0 0
RSEG10 NSEG10 SEG10 1k
VSEG11 NSEG11 0 0
RSEG11 NSEG11 SEG11 1k
VSEG12 NSEG12 0 0
RSEG12 NSEG12 SEG12 1k
VSEG13 NSEG13 0 0
RSEG13 NSEG13 SEG13 1k
VSEG14 NSEG14 0 0
RSEG14 NSEG14 SEG14 1k
VSEG15 NSEG15 0 0
RSEG15 NSEG15 SEG15 1k
VLSEL0_0 NLSEL0_0 0 0
RLSEL0_0 NLSEL0_0 LSEL0_0 1k
VLSEL0_1 NLSEL0_1 0 0
RLSEL0_1 NLSEL0_1 LSEL0_1 1k
VLSEL0_2 NLSEL0_2 0 0
RLSEL0_2 NLSEL0_2 LSEL0_2 1k
VLSEL0_3 NLSEL0_3 0 0
RLSEL0_3 NLSEL0_3 LSEL0_3 1k
VLSEL0_4 NLSEL0_4 0 0
RLSEL0_4 NLSEL0_4 LSEL0_4 1k
VLSEL1_0 NLSEL1_0 0 0
RLSEL1_0 NLSEL1_0 LSEL1_0 1k
VLSEL1_1 NLSEL1_1 0 0
RLSEL1_1 NLSEL1_1 LSEL1_1 1k
VLSEL1_2 NLSEL1_2 0 0
RLSEL1_2 NLSEL1_2 LSEL1_2 1k
VLSEL1_3 NLSEL1_3 0 0
RLSEL1_3 NLSEL1_3 LSEL1_3 1k
VLSEL1_4 NLSEL1_4 0 0
RLSEL1_4 NLSEL1_4 LSEL1_4 1k
VLSEL2_0 NLSEL2_0 0 0
RLSEL2_0 NLSEL2_0 LSEL2_0 1k
VLSEL2_1 NLSEL2_1 0 0
RLSEL2_1 NLSEL2_1 LSEL2_1 1k
VLSEL2_2 NLSEL2_2 0 0
RLSEL2_2 NLSEL2_2 LSEL2_2 1k
VLSEL2_3 NLSEL2_3 0 0
RLSEL2_3 NLSEL2_3 LSEL2_3 1k
VLSEL2_4 NLSEL2_4 0 0
RLSEL2_4 NLSEL2_4 LSEL2_4 1k
VLSEL3_0 NLSEL3_0 0 0
RLSEL3_0 NLSEL3_0 LSEL3_0 1k
VLSEL3_1 NLSEL3_1 0 0
RLSEL3_1 NLSEL3_1 LSEL3_1 1k
VLSEL3_2 NLSEL3_2 0 0
RLSEL3_2 NLSEL3_2 LSEL3_2 1k
VLSEL3_3 NLSEL3_3 0 0
RLSEL3_3 NLSEL3_3 LSEL3_3 1k
VLSEL3_4 NLSEL3_4 0 0
RLSEL3_4 NLSEL3_4 LSEL3_4 1k
VLSEL4_0 NLSEL4_0 0 0
RLSEL4_0 NLSEL4_0 LSEL4_0 1k
VLSEL4_1 NLSEL4_1 0 0
RLSEL4_1 NLSEL4_1 LSEL4_1 1k
VLSEL4_2 NLSEL4_2 0 0
RLSEL4_2 NLSEL4_2 LSEL4_2 1k
VLSEL4_3 NLSEL4_3 0 0
RLSEL4_3 NLSEL4_3 LSEL4_3 1k
VLSEL4_4 NLSEL4_4 0 0
RLSEL4_4 NLSEL4_4 LSEL4_4 1k
VLSEL5_0 NLSEL5_0 0 0
RLSEL5_0 NLSEL5_0 LSEL5_0 1k
VLSEL5_1 NLSEL5_1 0 0
RLSEL5_1 NLSEL5_1 LSEL5_1 1k
VLSEL5_2 NLSEL5_2 0 0
RLSEL5_2 NLSEL5_2 LSEL5_2 1k
VLSEL5_3 NLSEL5_3 0 0
RLSEL5_3 NLSEL5_3 LSEL5_3 1k
VLSEL5_4 NLSEL5_4 0 0
RLSEL5_4 NLSEL5_4 LSEL5_4 1k
