.subckt tally_fsm clk rst_n mode reps_1 reps_0 cmp_p cmp_n sample cmp_clk dn_p_10 dn_p_9 dn_p_8
+ dn_p_7 dn_p_6 dn_p_5 dn_p_4 dn_p_3 dn_p_2 dn_p_1 dn_p_0 dn_n_10 dn_n_9 dn_n_8 dn_n_7 dn_n_6 dn_n_5
+ dn_n_4 dn_n_3 dn_n_2 dn_n_1 dn_n_0 row_15 row_14 row_13 row_12 row_11 row_10 row_9 row_8 row_7
+ row_6 row_5 row_4 row_3 row_2 row_1 row_0 col_15 col_14 col_13 col_12 col_11 col_10 col_9 col_8
+ col_7 col_6 col_5 col_4 col_3 col_2 col_1 col_0 cofdn_p_7 cofdn_p_6 cofdn_p_5 cofdn_p_4 cofdn_p_3
+ cofdn_p_2 cofdn_p_1 cofdn_p_0 cofdn_n_7 cofdn_n_6 cofdn_n_5 cofdn_n_4 cofdn_n_3 cofdn_n_2
+ cofdn_n_1 cofdn_n_0 tp_rst br_rst dout_14 dout_13 dout_12 dout_11 dout_10 dout_9 dout_8 dout_7
+ dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 valid vddl vss

* LOGIC MODEL
* The RTL runs in Icarus from $ROOT/build/logic/tally_fsm_cosim.vvp.
* The Icarus shim limits a port to 32 bits, so the outputs come as three vectors.
adut [clk_d rst_n_d mode_d reps_1_d reps_0_d cmp_p_d cmp_n_d ]
+ [sample_d cmp_clk_d dn_p_10_d dn_p_9_d dn_p_8_d dn_p_7_d dn_p_6_d dn_p_5_d dn_p_4_d dn_p_3_d
+ dn_p_2_d dn_p_1_d dn_p_0_d dn_n_10_d dn_n_9_d dn_n_8_d dn_n_7_d dn_n_6_d dn_n_5_d dn_n_4_d
+ dn_n_3_d dn_n_2_d dn_n_1_d dn_n_0_d row_15_d row_14_d row_13_d row_12_d row_11_d row_10_d row_9_d
+ row_8_d row_7_d row_6_d row_5_d row_4_d row_3_d row_2_d row_1_d row_0_d col_15_d col_14_d col_13_d
+ col_12_d col_11_d col_10_d col_9_d col_8_d col_7_d col_6_d col_5_d col_4_d col_3_d col_2_d col_1_d
+ col_0_d cofdn_p_7_d cofdn_p_6_d cofdn_p_5_d cofdn_p_4_d cofdn_p_3_d cofdn_p_2_d cofdn_p_1_d
+ cofdn_p_0_d cofdn_n_7_d cofdn_n_6_d cofdn_n_5_d cofdn_n_4_d cofdn_n_3_d cofdn_n_2_d cofdn_n_1_d
+ cofdn_n_0_d tp_rst_d br_rst_d dout_14_d dout_13_d dout_12_d dout_11_d dout_10_d dout_9_d dout_8_d
+ dout_7_d dout_6_d dout_5_d dout_4_d dout_3_d dout_2_d dout_1_d dout_0_d valid_d ] logic_model
.model logic_model d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/logic/tally_fsm_cosim.vvp"]

* INPUT BRIDGES
ain [clk rst_n mode reps_1 reps_0 cmp_p cmp_n ] [
+ clk_d rst_n_d mode_d reps_1_d reps_0_d cmp_p_d cmp_n_d ] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* OUTPUT BRIDGES
aout [sample_d cmp_clk_d dn_p_10_d dn_p_9_d dn_p_8_d dn_p_7_d dn_p_6_d dn_p_5_d dn_p_4_d dn_p_3_d
+ dn_p_2_d dn_p_1_d dn_p_0_d dn_n_10_d dn_n_9_d dn_n_8_d dn_n_7_d dn_n_6_d dn_n_5_d dn_n_4_d
+ dn_n_3_d dn_n_2_d dn_n_1_d dn_n_0_d row_15_d row_14_d row_13_d row_12_d row_11_d row_10_d row_9_d
+ row_8_d row_7_d row_6_d row_5_d row_4_d row_3_d row_2_d row_1_d row_0_d col_15_d col_14_d col_13_d
+ col_12_d col_11_d col_10_d col_9_d col_8_d col_7_d col_6_d col_5_d col_4_d col_3_d col_2_d col_1_d
+ col_0_d cofdn_p_7_d cofdn_p_6_d cofdn_p_5_d cofdn_p_4_d cofdn_p_3_d cofdn_p_2_d cofdn_p_1_d
+ cofdn_p_0_d cofdn_n_7_d cofdn_n_6_d cofdn_n_5_d cofdn_n_4_d cofdn_n_3_d cofdn_n_2_d cofdn_n_1_d
+ cofdn_n_0_d tp_rst_d br_rst_d dout_14_d dout_13_d dout_12_d dout_11_d dout_10_d dout_9_d dout_8_d
+ dout_7_d dout_6_d dout_5_d dout_4_d dout_3_d dout_2_d dout_1_d dout_0_d valid_d ] [
+ sample cmp_clk dn_p_10 dn_p_9 dn_p_8 dn_p_7 dn_p_6 dn_p_5 dn_p_4 dn_p_3 dn_p_2 dn_p_1 dn_p_0
+ dn_n_10 dn_n_9 dn_n_8 dn_n_7 dn_n_6 dn_n_5 dn_n_4 dn_n_3 dn_n_2 dn_n_1 dn_n_0 row_15 row_14 row_13
+ row_12 row_11 row_10 row_9 row_8 row_7 row_6 row_5 row_4 row_3 row_2 row_1 row_0 col_15 col_14
+ col_13 col_12 col_11 col_10 col_9 col_8 col_7 col_6 col_5 col_4 col_3 col_2 col_1 col_0 cofdn_p_7
+ cofdn_p_6 cofdn_p_5 cofdn_p_4 cofdn_p_3 cofdn_p_2 cofdn_p_1 cofdn_p_0 cofdn_n_7 cofdn_n_6
+ cofdn_n_5 cofdn_n_4 cofdn_n_3 cofdn_n_2 cofdn_n_1 cofdn_n_0 tp_rst br_rst dout_14 dout_13 dout_12
+ dout_11 dout_10 dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 valid ] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p input_load=1f

.ends tally_fsm
