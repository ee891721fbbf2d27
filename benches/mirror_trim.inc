* MIRROR TRIM AT ITS MIDDLE CODE 64
VMT0 MT0 0 0
VMT1 MT1 0 {vdd}
RMT0_0 MT0 MTRIM0_0 1k
RMT0_1 MT0 MTRIM0_1 1k
RMT0_2 MT0 MTRIM0_2 1k
RMT0_3 MT0 MTRIM0_3 1k
RMT0_4 MT0 MTRIM0_4 1k
RMT0_5 MT0 MTRIM0_5 1k
RMT0_6 MT1 MTRIM0_6 1k
RMT1_0 MT0 MTRIM1_0 1k
RMT1_1 MT0 MTRIM1_1 1k
RMT1_2 MT0 MTRIM1_2 1k
RMT1_3 MT0 MTRIM1_3 1k
RMT1_4 MT0 MTRIM1_4 1k
RMT1_5 MT0 MTRIM1_5 1k
RMT1_6 MT1 MTRIM1_6 1k
RMT2_0 MT0 MTRIM2_0 1k
RMT2_1 MT0 MTRIM2_1 1k
RMT2_2 MT0 MTRIM2_2 1k
RMT2_3 MT0 MTRIM2_3 1k
RMT2_4 MT0 MTRIM2_4 1k
RMT2_5 MT0 MTRIM2_5 1k
RMT2_6 MT1 MTRIM2_6 1k
RMT3_0 MT0 MTRIM3_0 1k
RMT3_1 MT0 MTRIM3_1 1k
RMT3_2 MT0 MTRIM3_2 1k
RMT3_3 MT0 MTRIM3_3 1k
RMT3_4 MT0 MTRIM3_4 1k
RMT3_5 MT0 MTRIM3_5 1k
RMT3_6 MT1 MTRIM3_6 1k
