* two MSB units a side and one of every other step
.subckt cdac_core top_p top_n br_p br_n msb_p_0 msb_p_1 bit_p_7 bit_p_6 bit_p_5 bit_p_4
+ bit_p_3 redundant_p bit_p_2 bit_p_1 bit_p_0 dum_p msb_n_0 msb_n_1 bit_n_7 bit_n_6 bit_n_5 bit_n_4 bit_n_3 redundant_n bit_n_2 bit_n_1 bit_n_0 dum_n cof_p_0 cof_n_0 vss
XUP0 top_p msb_p_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUP1 top_p msb_p_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUP2 top_p bit_p_7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUP3 top_p bit_p_6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUP4 top_p bit_p_5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUP5 top_p bit_p_4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUP6 top_p bit_p_3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUP7 top_p redundant_p sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUP8 top_p bit_p_2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUP9 top_p bit_p_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUP10 top_p bit_p_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUP11 top_p dum_p sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XRP top_p br_p sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XOP br_p cof_p_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUN0 top_n msb_n_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUN1 top_n msb_n_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUN2 top_n bit_n_7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUN3 top_n bit_n_6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUN4 top_n bit_n_5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUN5 top_n bit_n_4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUN6 top_n bit_n_3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUN7 top_n redundant_n sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUN8 top_n bit_n_2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUN9 top_n bit_n_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUN10 top_n bit_n_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XUN11 top_n dum_n sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XRN top_n br_n sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XON br_n cof_n_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
C0 top_p bit_p_7 1.5f
C1 top_n msb_n_1 0.25f
C2 top_p vss 9.4f
C3 msb_p_0 msb_p_1 18.6f
C4 top_n msb_p_1 2f
C5 top_p bit_n_7 0.5f
R0 substrate vss 1
.ends cdac_core
.subckt other a b
C9 a b 1p
.ends other
