* MSB DRIVER ROW
* Sixteen unit drivers share a row supply and its complement, each on its own
* column line.
.subckt msb_driver_row rowsup rowdn colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_0 out_1 out_2 out_3 out_4 out_5 out_6 out_7 out_8 out_9 out_10 out_11 out_12 out_13 out_14 out_15
x0 rowsup rowdn colb_0 vdd vss foot out_0 unit_driver
x1 rowsup rowdn colb_1 vdd vss foot out_1 unit_driver
x2 rowsup rowdn colb_2 vdd vss foot out_2 unit_driver
x3 rowsup rowdn colb_3 vdd vss foot out_3 unit_driver
x4 rowsup rowdn colb_4 vdd vss foot out_4 unit_driver
x5 rowsup rowdn colb_5 vdd vss foot out_5 unit_driver
x6 rowsup rowdn colb_6 vdd vss foot out_6 unit_driver
x7 rowsup rowdn colb_7 vdd vss foot out_7 unit_driver
x8 rowsup rowdn colb_8 vdd vss foot out_8 unit_driver
x9 rowsup rowdn colb_9 vdd vss foot out_9 unit_driver
x10 rowsup rowdn colb_10 vdd vss foot out_10 unit_driver
x11 rowsup rowdn colb_11 vdd vss foot out_11 unit_driver
x12 rowsup rowdn colb_12 vdd vss foot out_12 unit_driver
x13 rowsup rowdn colb_13 vdd vss foot out_13 unit_driver
x14 rowsup rowdn colb_14 vdd vss foot out_14 unit_driver
x15 rowsup rowdn colb_15 vdd vss foot out_15 unit_driver
* The MSB units of a row pull down through one shared device, so the step's edge is slow
* enough for the drivers of the held lines to keep up and the switched top plate does
* not dip far below the level it settles to.
xfoot foot vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends msb_driver_row

* MSB DRIVERS OF ONE SIDE
* In convert mode only dn moves, and it reaches the units through the column
* lines alone. Row lines are decoded against each other and not against dn,
* so the row supplies stay at vref unless some row is selected, which happens
* in authenticate mode alone.
.subckt msb_side dn row_0 row_1 row_2 row_3 row_4 row_5 row_6 row_7 row_8 row_9 row_10 row_11 row_12 row_13 row_14 row_15 col_0 col_1 col_2
+ col_3 col_4 col_5 col_6 col_7 col_8 col_9 col_10 col_11 col_12 col_13 col_14 col_15 vref vdd vss out_0 out_1 out_2 out_3 out_4 out_5 out_6
+ out_7 out_8 out_9 out_10 out_11 out_12 out_13 out_14 out_15 out_16 out_17 out_18 out_19 out_20 out_21 out_22 out_23 out_24 out_25 out_26
+ out_27 out_28 out_29 out_30 out_31 out_32 out_33 out_34 out_35 out_36 out_37 out_38 out_39 out_40 out_41 out_42 out_43 out_44 out_45
+ out_46 out_47 out_48 out_49 out_50 out_51 out_52 out_53 out_54 out_55 out_56 out_57 out_58 out_59 out_60 out_61 out_62 out_63 out_64
+ out_65 out_66 out_67 out_68 out_69 out_70 out_71 out_72 out_73 out_74 out_75 out_76 out_77 out_78 out_79 out_80 out_81 out_82 out_83
+ out_84 out_85 out_86 out_87 out_88 out_89 out_90 out_91 out_92 out_93 out_94 out_95 out_96 out_97 out_98 out_99 out_100 out_101 out_102
+ out_103 out_104 out_105 out_106 out_107 out_108 out_109 out_110 out_111 out_112 out_113 out_114 out_115 out_116 out_117 out_118 out_119
+ out_120 out_121 out_122 out_123 out_124 out_125 out_126 out_127 out_128 out_129 out_130 out_131 out_132 out_133 out_134 out_135 out_136
+ out_137 out_138 out_139 out_140 out_141 out_142 out_143 out_144 out_145 out_146 out_147 out_148 out_149 out_150 out_151 out_152 out_153
+ out_154 out_155 out_156 out_157 out_158 out_159 out_160 out_161 out_162 out_163 out_164 out_165 out_166 out_167 out_168 out_169 out_170
+ out_171 out_172 out_173 out_174 out_175 out_176 out_177 out_178 out_179 out_180 out_181 out_182 out_183 out_184 out_185 out_186 out_187
+ out_188 out_189 out_190 out_191 out_192 out_193 out_194 out_195 out_196 out_197 out_198 out_199 out_200 out_201 out_202 out_203 out_204
+ out_205 out_206 out_207 out_208 out_209 out_210 out_211 out_212 out_213 out_214 out_215 out_216 out_217 out_218 out_219 out_220 out_221
+ out_222 out_223 out_224 out_225 out_226 out_227 out_228 out_229 out_230 out_231 out_232 out_233 out_234 out_235 out_236 out_237 out_238
+ out_239 out_240 out_241 out_242 out_243 out_244 out_245 out_246 out_247 out_248 out_249 out_250 out_251 out_252 out_253 out_254 out_255

* MSB line
* inv_2: 16 nor2 inputs and 30 fF of wire, switched every conversion
xdnb dn vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2

* column select
* nor2_1: 16 minimum unit-driver gate pairs and 8 fF of wire, about 30 fF
xcolsel0 col_0 dnb vss vss vdd vdd colb_0 sky130_fd_sc_hd__nor2_1
xcolsel1 col_1 dnb vss vss vdd vdd colb_1 sky130_fd_sc_hd__nor2_1
xcolsel2 col_2 dnb vss vss vdd vdd colb_2 sky130_fd_sc_hd__nor2_1
xcolsel3 col_3 dnb vss vss vdd vdd colb_3 sky130_fd_sc_hd__nor2_1
xcolsel4 col_4 dnb vss vss vdd vdd colb_4 sky130_fd_sc_hd__nor2_1
xcolsel5 col_5 dnb vss vss vdd vdd colb_5 sky130_fd_sc_hd__nor2_1
xcolsel6 col_6 dnb vss vss vdd vdd colb_6 sky130_fd_sc_hd__nor2_1
xcolsel7 col_7 dnb vss vss vdd vdd colb_7 sky130_fd_sc_hd__nor2_1
xcolsel8 col_8 dnb vss vss vdd vdd colb_8 sky130_fd_sc_hd__nor2_1
xcolsel9 col_9 dnb vss vss vdd vdd colb_9 sky130_fd_sc_hd__nor2_1
xcolsel10 col_10 dnb vss vss vdd vdd colb_10 sky130_fd_sc_hd__nor2_1
xcolsel11 col_11 dnb vss vss vdd vdd colb_11 sky130_fd_sc_hd__nor2_1
xcolsel12 col_12 dnb vss vss vdd vdd colb_12 sky130_fd_sc_hd__nor2_1
xcolsel13 col_13 dnb vss vss vdd vdd colb_13 sky130_fd_sc_hd__nor2_1
xcolsel14 col_14 dnb vss vss vdd vdd colb_14 sky130_fd_sc_hd__nor2_1
xcolsel15 col_15 dnb vss vss vdd vdd colb_15 sky130_fd_sc_hd__nor2_1

* any row selected
* Smallest cells: they move only in authenticate mode, a cycle ahead of the comparator.
xnorow0 row_0 row_1 row_2 row_3 vss vss vdd vdd norow_0 sky130_fd_sc_hd__nor4_1
xnorow1 row_4 row_5 row_6 row_7 vss vss vdd vdd norow_1 sky130_fd_sc_hd__nor4_1
xnorow2 row_8 row_9 row_10 row_11 vss vss vdd vdd norow_2 sky130_fd_sc_hd__nor4_1
xnorow3 row_12 row_13 row_14 row_15 vss vss vdd vdd norow_3 sky130_fd_sc_hd__nor4_1
xnosel norow_0 norow_1 norow_2 norow_3 vss vss vdd vdd nosel sky130_fd_sc_hd__and4_1

* row select
* nor2_1: a bit_driver input and 16 minimum M3 gates
xrowsel0 row_0 nosel vss vss vdd vdd rowdn_0 sky130_fd_sc_hd__nor2_1
xrowsel1 row_1 nosel vss vss vdd vdd rowdn_1 sky130_fd_sc_hd__nor2_1
xrowsel2 row_2 nosel vss vss vdd vdd rowdn_2 sky130_fd_sc_hd__nor2_1
xrowsel3 row_3 nosel vss vss vdd vdd rowdn_3 sky130_fd_sc_hd__nor2_1
xrowsel4 row_4 nosel vss vss vdd vdd rowdn_4 sky130_fd_sc_hd__nor2_1
xrowsel5 row_5 nosel vss vss vdd vdd rowdn_5 sky130_fd_sc_hd__nor2_1
xrowsel6 row_6 nosel vss vss vdd vdd rowdn_6 sky130_fd_sc_hd__nor2_1
xrowsel7 row_7 nosel vss vss vdd vdd rowdn_7 sky130_fd_sc_hd__nor2_1
xrowsel8 row_8 nosel vss vss vdd vdd rowdn_8 sky130_fd_sc_hd__nor2_1
xrowsel9 row_9 nosel vss vss vdd vdd rowdn_9 sky130_fd_sc_hd__nor2_1
xrowsel10 row_10 nosel vss vss vdd vdd rowdn_10 sky130_fd_sc_hd__nor2_1
xrowsel11 row_11 nosel vss vss vdd vdd rowdn_11 sky130_fd_sc_hd__nor2_1
xrowsel12 row_12 nosel vss vss vdd vdd rowdn_12 sky130_fd_sc_hd__nor2_1
xrowsel13 row_13 nosel vss vss vdd vdd rowdn_13 sky130_fd_sc_hd__nor2_1
xrowsel14 row_14 nosel vss vss vdd vdd rowdn_14 sky130_fd_sc_hd__nor2_1
xrowsel15 row_15 nosel vss vss vdd vdd rowdn_15 sky130_fd_sc_hd__nor2_1

* row supplies
xrowsup0 rowdn_0 vref vdd vss rowsup_0 bit_driver
xrowsup1 rowdn_1 vref vdd vss rowsup_1 bit_driver
xrowsup2 rowdn_2 vref vdd vss rowsup_2 bit_driver
xrowsup3 rowdn_3 vref vdd vss rowsup_3 bit_driver
xrowsup4 rowdn_4 vref vdd vss rowsup_4 bit_driver
xrowsup5 rowdn_5 vref vdd vss rowsup_5 bit_driver
xrowsup6 rowdn_6 vref vdd vss rowsup_6 bit_driver
xrowsup7 rowdn_7 vref vdd vss rowsup_7 bit_driver
xrowsup8 rowdn_8 vref vdd vss rowsup_8 bit_driver
xrowsup9 rowdn_9 vref vdd vss rowsup_9 bit_driver
xrowsup10 rowdn_10 vref vdd vss rowsup_10 bit_driver
xrowsup11 rowdn_11 vref vdd vss rowsup_11 bit_driver
xrowsup12 rowdn_12 vref vdd vss rowsup_12 bit_driver
xrowsup13 rowdn_13 vref vdd vss rowsup_13 bit_driver
xrowsup14 rowdn_14 vref vdd vss rowsup_14 bit_driver
xrowsup15 rowdn_15 vref vdd vss rowsup_15 bit_driver

* units
xrow0 rowsup_0 rowdn_0 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_0 out_1 out_2 out_3 out_4 out_5 out_6 out_7 out_8 out_9 out_10 out_11 out_12 out_13 out_14 out_15 msb_driver_row
xrow1 rowsup_1 rowdn_1 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_16 out_17 out_18 out_19 out_20 out_21 out_22 out_23 out_24 out_25 out_26 out_27 out_28 out_29 out_30 out_31 msb_driver_row
xrow2 rowsup_2 rowdn_2 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_32 out_33 out_34 out_35 out_36 out_37 out_38 out_39 out_40 out_41 out_42 out_43 out_44 out_45 out_46 out_47 msb_driver_row
xrow3 rowsup_3 rowdn_3 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_48 out_49 out_50 out_51 out_52 out_53 out_54 out_55 out_56 out_57 out_58 out_59 out_60 out_61 out_62 out_63 msb_driver_row
xrow4 rowsup_4 rowdn_4 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_64 out_65 out_66 out_67 out_68 out_69 out_70 out_71 out_72 out_73 out_74 out_75 out_76 out_77 out_78 out_79 msb_driver_row
xrow5 rowsup_5 rowdn_5 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_80 out_81 out_82 out_83 out_84 out_85 out_86 out_87 out_88 out_89 out_90 out_91 out_92 out_93 out_94 out_95 msb_driver_row
xrow6 rowsup_6 rowdn_6 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_96 out_97 out_98 out_99 out_100 out_101 out_102 out_103 out_104 out_105 out_106 out_107 out_108 out_109 out_110 out_111 msb_driver_row
xrow7 rowsup_7 rowdn_7 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_112 out_113 out_114 out_115 out_116 out_117 out_118 out_119 out_120 out_121 out_122 out_123 out_124 out_125 out_126 out_127 msb_driver_row
xrow8 rowsup_8 rowdn_8 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_128 out_129 out_130 out_131 out_132 out_133 out_134 out_135 out_136 out_137 out_138 out_139 out_140 out_141 out_142 out_143 msb_driver_row
xrow9 rowsup_9 rowdn_9 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_144 out_145 out_146 out_147 out_148 out_149 out_150 out_151 out_152 out_153 out_154 out_155 out_156 out_157 out_158 out_159 msb_driver_row
xrow10 rowsup_10 rowdn_10 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_160 out_161 out_162 out_163 out_164 out_165 out_166 out_167 out_168 out_169 out_170 out_171 out_172 out_173 out_174 out_175 msb_driver_row
xrow11 rowsup_11 rowdn_11 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_176 out_177 out_178 out_179 out_180 out_181 out_182 out_183 out_184 out_185 out_186 out_187 out_188 out_189 out_190 out_191 msb_driver_row
xrow12 rowsup_12 rowdn_12 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_192 out_193 out_194 out_195 out_196 out_197 out_198 out_199 out_200 out_201 out_202 out_203 out_204 out_205 out_206 out_207 msb_driver_row
xrow13 rowsup_13 rowdn_13 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_208 out_209 out_210 out_211 out_212 out_213 out_214 out_215 out_216 out_217 out_218 out_219 out_220 out_221 out_222 out_223 msb_driver_row
xrow14 rowsup_14 rowdn_14 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_224 out_225 out_226 out_227 out_228 out_229 out_230 out_231 out_232 out_233 out_234 out_235 out_236 out_237 out_238 out_239 msb_driver_row
xrow15 rowsup_15 rowdn_15 colb_0 colb_1 colb_2 colb_3 colb_4 colb_5 colb_6 colb_7 colb_8 colb_9 colb_10 colb_11 colb_12 colb_13 colb_14 colb_15 vdd vss out_240 out_241 out_242 out_243 out_244 out_245 out_246 out_247 out_248 out_249 out_250 out_251 out_252 out_253 out_254 out_255 msb_driver_row

* wiring
cwire_dnb dnb vss 30f
cwire_nosel nosel vss 8f
cwire_rowdn0 rowdn_0 vss 8f
cwire_rowdn1 rowdn_1 vss 8f
cwire_rowdn2 rowdn_2 vss 8f
cwire_rowdn3 rowdn_3 vss 8f
cwire_rowdn4 rowdn_4 vss 8f
cwire_rowdn5 rowdn_5 vss 8f
cwire_rowdn6 rowdn_6 vss 8f
cwire_rowdn7 rowdn_7 vss 8f
cwire_rowdn8 rowdn_8 vss 8f
cwire_rowdn9 rowdn_9 vss 8f
cwire_rowdn10 rowdn_10 vss 8f
cwire_rowdn11 rowdn_11 vss 8f
cwire_rowdn12 rowdn_12 vss 8f
cwire_rowdn13 rowdn_13 vss 8f
cwire_rowdn14 rowdn_14 vss 8f
cwire_rowdn15 rowdn_15 vss 8f
cwire_rowsup0 rowsup_0 vss 8f
cwire_rowsup1 rowsup_1 vss 8f
cwire_rowsup2 rowsup_2 vss 8f
cwire_rowsup3 rowsup_3 vss 8f
cwire_rowsup4 rowsup_4 vss 8f
cwire_rowsup5 rowsup_5 vss 8f
cwire_rowsup6 rowsup_6 vss 8f
cwire_rowsup7 rowsup_7 vss 8f
cwire_rowsup8 rowsup_8 vss 8f
cwire_rowsup9 rowsup_9 vss 8f
cwire_rowsup10 rowsup_10 vss 8f
cwire_rowsup11 rowsup_11 vss 8f
cwire_rowsup12 rowsup_12 vss 8f
cwire_rowsup13 rowsup_13 vss 8f
cwire_rowsup14 rowsup_14 vss 8f
cwire_rowsup15 rowsup_15 vss 8f
cwire_colb0 colb_0 vss 8f
cwire_colb1 colb_1 vss 8f
cwire_colb2 colb_2 vss 8f
cwire_colb3 colb_3 vss 8f
cwire_colb4 colb_4 vss 8f
cwire_colb5 colb_5 vss 8f
cwire_colb6 colb_6 vss 8f
cwire_colb7 colb_7 vss 8f
cwire_colb8 colb_8 vss 8f
cwire_colb9 colb_9 vss 8f
cwire_colb10 colb_10 vss 8f
cwire_colb11 colb_11 vss 8f
cwire_colb12 colb_12 vss 8f
cwire_colb13 colb_13 vss 8f
cwire_colb14 colb_14 vss 8f
cwire_colb15 colb_15 vss 8f
.ends msb_side

* TEAK_TALLY
.subckt teak_tally vinp vinn vref vdd vss clk pd mode reps_1 reps_0 dout_14 dout_13 dout_12 dout_11 dout_10 dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 valid ready

* sampling switches
xboot_p vinp top_p c_sample vdd vss bootstrap_switch
xboot_n vinn top_n c_sample vdd vss bootstrap_switch

* capacitor arrays and offset banks
xcore top_p top_n br_p br_n msb_p_0 msb_p_1 msb_p_2 msb_p_3 msb_p_4 msb_p_5 msb_p_6 msb_p_7 msb_p_8 msb_p_9 msb_p_10 msb_p_11
+ msb_p_12 msb_p_13 msb_p_14 msb_p_15 msb_p_16 msb_p_17 msb_p_18 msb_p_19 msb_p_20 msb_p_21 msb_p_22 msb_p_23 msb_p_24 msb_p_25 msb_p_26 msb_p_27
+ msb_p_28 msb_p_29 msb_p_30 msb_p_31 msb_p_32 msb_p_33 msb_p_34 msb_p_35 msb_p_36 msb_p_37 msb_p_38 msb_p_39 msb_p_40 msb_p_41 msb_p_42 msb_p_43
+ msb_p_44 msb_p_45 msb_p_46 msb_p_47 msb_p_48 msb_p_49 msb_p_50 msb_p_51 msb_p_52 msb_p_53 msb_p_54 msb_p_55 msb_p_56 msb_p_57 msb_p_58 msb_p_59
+ msb_p_60 msb_p_61 msb_p_62 msb_p_63 msb_p_64 msb_p_65 msb_p_66 msb_p_67 msb_p_68 msb_p_69 msb_p_70 msb_p_71 msb_p_72 msb_p_73 msb_p_74 msb_p_75
+ msb_p_76 msb_p_77 msb_p_78 msb_p_79 msb_p_80 msb_p_81 msb_p_82 msb_p_83 msb_p_84 msb_p_85 msb_p_86 msb_p_87 msb_p_88 msb_p_89 msb_p_90 msb_p_91
+ msb_p_92 msb_p_93 msb_p_94 msb_p_95 msb_p_96 msb_p_97 msb_p_98 msb_p_99 msb_p_100 msb_p_101 msb_p_102 msb_p_103 msb_p_104 msb_p_105 msb_p_106 msb_p_107
+ msb_p_108 msb_p_109 msb_p_110 msb_p_111 msb_p_112 msb_p_113 msb_p_114 msb_p_115 msb_p_116 msb_p_117 msb_p_118 msb_p_119 msb_p_120 msb_p_121 msb_p_122 msb_p_123
+ msb_p_124 msb_p_125 msb_p_126 msb_p_127 msb_p_128 msb_p_129 msb_p_130 msb_p_131 msb_p_132 msb_p_133 msb_p_134 msb_p_135 msb_p_136 msb_p_137 msb_p_138 msb_p_139
+ msb_p_140 msb_p_141 msb_p_142 msb_p_143 msb_p_144 msb_p_145 msb_p_146 msb_p_147 msb_p_148 msb_p_149 msb_p_150 msb_p_151 msb_p_152 msb_p_153 msb_p_154 msb_p_155
+ msb_p_156 msb_p_157 msb_p_158 msb_p_159 msb_p_160 msb_p_161 msb_p_162 msb_p_163 msb_p_164 msb_p_165 msb_p_166 msb_p_167 msb_p_168 msb_p_169 msb_p_170 msb_p_171
+ msb_p_172 msb_p_173 msb_p_174 msb_p_175 msb_p_176 msb_p_177 msb_p_178 msb_p_179 msb_p_180 msb_p_181 msb_p_182 msb_p_183 msb_p_184 msb_p_185 msb_p_186 msb_p_187
+ msb_p_188 msb_p_189 msb_p_190 msb_p_191 msb_p_192 msb_p_193 msb_p_194 msb_p_195 msb_p_196 msb_p_197 msb_p_198 msb_p_199 msb_p_200 msb_p_201 msb_p_202 msb_p_203
+ msb_p_204 msb_p_205 msb_p_206 msb_p_207 msb_p_208 msb_p_209 msb_p_210 msb_p_211 msb_p_212 msb_p_213 msb_p_214 msb_p_215 msb_p_216 msb_p_217 msb_p_218 msb_p_219
+ msb_p_220 msb_p_221 msb_p_222 msb_p_223 msb_p_224 msb_p_225 msb_p_226 msb_p_227 msb_p_228 msb_p_229 msb_p_230 msb_p_231 msb_p_232 msb_p_233 msb_p_234 msb_p_235
+ msb_p_236 msb_p_237 msb_p_238 msb_p_239 msb_p_240 msb_p_241 msb_p_242 msb_p_243 msb_p_244 msb_p_245 msb_p_246 msb_p_247 msb_p_248 msb_p_249 msb_p_250 msb_p_251
+ msb_p_252 msb_p_253 msb_p_254 msb_p_255 msb_n_0 msb_n_1 msb_n_2 msb_n_3 msb_n_4 msb_n_5 msb_n_6 msb_n_7 msb_n_8 msb_n_9 msb_n_10 msb_n_11
+ msb_n_12 msb_n_13 msb_n_14 msb_n_15 msb_n_16 msb_n_17 msb_n_18 msb_n_19 msb_n_20 msb_n_21 msb_n_22 msb_n_23 msb_n_24 msb_n_25 msb_n_26 msb_n_27
+ msb_n_28 msb_n_29 msb_n_30 msb_n_31 msb_n_32 msb_n_33 msb_n_34 msb_n_35 msb_n_36 msb_n_37 msb_n_38 msb_n_39 msb_n_40 msb_n_41 msb_n_42 msb_n_43
+ msb_n_44 msb_n_45 msb_n_46 msb_n_47 msb_n_48 msb_n_49 msb_n_50 msb_n_51 msb_n_52 msb_n_53 msb_n_54 msb_n_55 msb_n_56 msb_n_57 msb_n_58 msb_n_59
+ msb_n_60 msb_n_61 msb_n_62 msb_n_63 msb_n_64 msb_n_65 msb_n_66 msb_n_67 msb_n_68 msb_n_69 msb_n_70 msb_n_71 msb_n_72 msb_n_73 msb_n_74 msb_n_75
+ msb_n_76 msb_n_77 msb_n_78 msb_n_79 msb_n_80 msb_n_81 msb_n_82 msb_n_83 msb_n_84 msb_n_85 msb_n_86 msb_n_87 msb_n_88 msb_n_89 msb_n_90 msb_n_91
+ msb_n_92 msb_n_93 msb_n_94 msb_n_95 msb_n_96 msb_n_97 msb_n_98 msb_n_99 msb_n_100 msb_n_101 msb_n_102 msb_n_103 msb_n_104 msb_n_105 msb_n_106 msb_n_107
+ msb_n_108 msb_n_109 msb_n_110 msb_n_111 msb_n_112 msb_n_113 msb_n_114 msb_n_115 msb_n_116 msb_n_117 msb_n_118 msb_n_119 msb_n_120 msb_n_121 msb_n_122 msb_n_123
+ msb_n_124 msb_n_125 msb_n_126 msb_n_127 msb_n_128 msb_n_129 msb_n_130 msb_n_131 msb_n_132 msb_n_133 msb_n_134 msb_n_135 msb_n_136 msb_n_137 msb_n_138 msb_n_139
+ msb_n_140 msb_n_141 msb_n_142 msb_n_143 msb_n_144 msb_n_145 msb_n_146 msb_n_147 msb_n_148 msb_n_149 msb_n_150 msb_n_151 msb_n_152 msb_n_153 msb_n_154 msb_n_155
+ msb_n_156 msb_n_157 msb_n_158 msb_n_159 msb_n_160 msb_n_161 msb_n_162 msb_n_163 msb_n_164 msb_n_165 msb_n_166 msb_n_167 msb_n_168 msb_n_169 msb_n_170 msb_n_171
+ msb_n_172 msb_n_173 msb_n_174 msb_n_175 msb_n_176 msb_n_177 msb_n_178 msb_n_179 msb_n_180 msb_n_181 msb_n_182 msb_n_183 msb_n_184 msb_n_185 msb_n_186 msb_n_187
+ msb_n_188 msb_n_189 msb_n_190 msb_n_191 msb_n_192 msb_n_193 msb_n_194 msb_n_195 msb_n_196 msb_n_197 msb_n_198 msb_n_199 msb_n_200 msb_n_201 msb_n_202 msb_n_203
+ msb_n_204 msb_n_205 msb_n_206 msb_n_207 msb_n_208 msb_n_209 msb_n_210 msb_n_211 msb_n_212 msb_n_213 msb_n_214 msb_n_215 msb_n_216 msb_n_217 msb_n_218 msb_n_219
+ msb_n_220 msb_n_221 msb_n_222 msb_n_223 msb_n_224 msb_n_225 msb_n_226 msb_n_227 msb_n_228 msb_n_229 msb_n_230 msb_n_231 msb_n_232 msb_n_233 msb_n_234 msb_n_235
+ msb_n_236 msb_n_237 msb_n_238 msb_n_239 msb_n_240 msb_n_241 msb_n_242 msb_n_243 msb_n_244 msb_n_245 msb_n_246 msb_n_247 msb_n_248 msb_n_249 msb_n_250 msb_n_251
+ msb_n_252 msb_n_253 msb_n_254 msb_n_255 bit_p_7 bit_p_6 bit_p_5 bit_p_4 bit_p_3 redundant_p bit_p_2 bit_p_1 bit_p_0 dum_p bit_n_7 bit_n_6
+ bit_n_5 bit_n_4 bit_n_3 redundant_n bit_n_2 bit_n_1 bit_n_0 dum_n cof_p_7 cof_p_6 cof_p_5 cof_p_4 cof_p_3 cof_p_2 cof_p_1 cof_p_0
+ cof_n_7 cof_n_6 cof_n_5 cof_n_4 cof_n_3 cof_n_2 cof_n_1 cof_n_0 vss
+ cdac_core

* comparator
xcmp top_p top_n c_cmp_clk cmp_p cmp_n vdd vss comparator

* reset switches for authenticate mode
xrst_top_p top_p c_tp_rst vss reset_switch
xrst_top_n top_n c_tp_rst vss reset_switch
xrst_br_p br_p c_br_rst vss reset_switch
xrst_br_n br_n c_br_rst vss reset_switch


* MSB units, one driver each
* A unit rises to vref when its side is not switched down, or when both its
* row and its column are selected. Row and column lines are shared by both
* arrays, and each side decodes them itself.
xmsb_p c_dn_p_10 l_row_0 l_row_1 l_row_2 l_row_3 l_row_4 l_row_5 l_row_6 l_row_7 l_row_8 l_row_9 l_row_10 l_row_11 l_row_12 l_row_13 l_row_14
+ l_row_15 l_col_0 l_col_1 l_col_2 l_col_3 l_col_4 l_col_5 l_col_6 l_col_7 l_col_8 l_col_9 l_col_10 l_col_11 l_col_12 l_col_13 l_col_14
+ l_col_15 vref vdd vss msb_p_0 msb_p_1 msb_p_2 msb_p_3 msb_p_4 msb_p_5 msb_p_6 msb_p_7 msb_p_8 msb_p_9 msb_p_10 msb_p_11 msb_p_12 msb_p_13
+ msb_p_14 msb_p_15 msb_p_16 msb_p_17 msb_p_18 msb_p_19 msb_p_20 msb_p_21 msb_p_22 msb_p_23 msb_p_24 msb_p_25 msb_p_26 msb_p_27 msb_p_28
+ msb_p_29 msb_p_30 msb_p_31 msb_p_32 msb_p_33 msb_p_34 msb_p_35 msb_p_36 msb_p_37 msb_p_38 msb_p_39 msb_p_40 msb_p_41 msb_p_42 msb_p_43
+ msb_p_44 msb_p_45 msb_p_46 msb_p_47 msb_p_48 msb_p_49 msb_p_50 msb_p_51 msb_p_52 msb_p_53 msb_p_54 msb_p_55 msb_p_56 msb_p_57 msb_p_58
+ msb_p_59 msb_p_60 msb_p_61 msb_p_62 msb_p_63 msb_p_64 msb_p_65 msb_p_66 msb_p_67 msb_p_68 msb_p_69 msb_p_70 msb_p_71 msb_p_72 msb_p_73
+ msb_p_74 msb_p_75 msb_p_76 msb_p_77 msb_p_78 msb_p_79 msb_p_80 msb_p_81 msb_p_82 msb_p_83 msb_p_84 msb_p_85 msb_p_86 msb_p_87 msb_p_88
+ msb_p_89 msb_p_90 msb_p_91 msb_p_92 msb_p_93 msb_p_94 msb_p_95 msb_p_96 msb_p_97 msb_p_98 msb_p_99 msb_p_100 msb_p_101 msb_p_102 msb_p_103
+ msb_p_104 msb_p_105 msb_p_106 msb_p_107 msb_p_108 msb_p_109 msb_p_110 msb_p_111 msb_p_112 msb_p_113 msb_p_114 msb_p_115 msb_p_116
+ msb_p_117 msb_p_118 msb_p_119 msb_p_120 msb_p_121 msb_p_122 msb_p_123 msb_p_124 msb_p_125 msb_p_126 msb_p_127 msb_p_128 msb_p_129
+ msb_p_130 msb_p_131 msb_p_132 msb_p_133 msb_p_134 msb_p_135 msb_p_136 msb_p_137 msb_p_138 msb_p_139 msb_p_140 msb_p_141 msb_p_142
+ msb_p_143 msb_p_144 msb_p_145 msb_p_146 msb_p_147 msb_p_148 msb_p_149 msb_p_150 msb_p_151 msb_p_152 msb_p_153 msb_p_154 msb_p_155
+ msb_p_156 msb_p_157 msb_p_158 msb_p_159 msb_p_160 msb_p_161 msb_p_162 msb_p_163 msb_p_164 msb_p_165 msb_p_166 msb_p_167 msb_p_168
+ msb_p_169 msb_p_170 msb_p_171 msb_p_172 msb_p_173 msb_p_174 msb_p_175 msb_p_176 msb_p_177 msb_p_178 msb_p_179 msb_p_180 msb_p_181
+ msb_p_182 msb_p_183 msb_p_184 msb_p_185 msb_p_186 msb_p_187 msb_p_188 msb_p_189 msb_p_190 msb_p_191 msb_p_192 msb_p_193 msb_p_194
+ msb_p_195 msb_p_196 msb_p_197 msb_p_198 msb_p_199 msb_p_200 msb_p_201 msb_p_202 msb_p_203 msb_p_204 msb_p_205 msb_p_206 msb_p_207
+ msb_p_208 msb_p_209 msb_p_210 msb_p_211 msb_p_212 msb_p_213 msb_p_214 msb_p_215 msb_p_216 msb_p_217 msb_p_218 msb_p_219 msb_p_220
+ msb_p_221 msb_p_222 msb_p_223 msb_p_224 msb_p_225 msb_p_226 msb_p_227 msb_p_228 msb_p_229 msb_p_230 msb_p_231 msb_p_232 msb_p_233
+ msb_p_234 msb_p_235 msb_p_236 msb_p_237 msb_p_238 msb_p_239 msb_p_240 msb_p_241 msb_p_242 msb_p_243 msb_p_244 msb_p_245 msb_p_246
+ msb_p_247 msb_p_248 msb_p_249 msb_p_250 msb_p_251 msb_p_252 msb_p_253 msb_p_254 msb_p_255 msb_side
xmsb_n c_dn_n_10 l_row_0 l_row_1 l_row_2 l_row_3 l_row_4 l_row_5 l_row_6 l_row_7 l_row_8 l_row_9 l_row_10 l_row_11 l_row_12 l_row_13 l_row_14
+ l_row_15 l_col_0 l_col_1 l_col_2 l_col_3 l_col_4 l_col_5 l_col_6 l_col_7 l_col_8 l_col_9 l_col_10 l_col_11 l_col_12 l_col_13 l_col_14
+ l_col_15 vref vdd vss msb_n_0 msb_n_1 msb_n_2 msb_n_3 msb_n_4 msb_n_5 msb_n_6 msb_n_7 msb_n_8 msb_n_9 msb_n_10 msb_n_11 msb_n_12 msb_n_13
+ msb_n_14 msb_n_15 msb_n_16 msb_n_17 msb_n_18 msb_n_19 msb_n_20 msb_n_21 msb_n_22 msb_n_23 msb_n_24 msb_n_25 msb_n_26 msb_n_27 msb_n_28
+ msb_n_29 msb_n_30 msb_n_31 msb_n_32 msb_n_33 msb_n_34 msb_n_35 msb_n_36 msb_n_37 msb_n_38 msb_n_39 msb_n_40 msb_n_41 msb_n_42 msb_n_43
+ msb_n_44 msb_n_45 msb_n_46 msb_n_47 msb_n_48 msb_n_49 msb_n_50 msb_n_51 msb_n_52 msb_n_53 msb_n_54 msb_n_55 msb_n_56 msb_n_57 msb_n_58
+ msb_n_59 msb_n_60 msb_n_61 msb_n_62 msb_n_63 msb_n_64 msb_n_65 msb_n_66 msb_n_67 msb_n_68 msb_n_69 msb_n_70 msb_n_71 msb_n_72 msb_n_73
+ msb_n_74 msb_n_75 msb_n_76 msb_n_77 msb_n_78 msb_n_79 msb_n_80 msb_n_81 msb_n_82 msb_n_83 msb_n_84 msb_n_85 msb_n_86 msb_n_87 msb_n_88
+ msb_n_89 msb_n_90 msb_n_91 msb_n_92 msb_n_93 msb_n_94 msb_n_95 msb_n_96 msb_n_97 msb_n_98 msb_n_99 msb_n_100 msb_n_101 msb_n_102 msb_n_103
+ msb_n_104 msb_n_105 msb_n_106 msb_n_107 msb_n_108 msb_n_109 msb_n_110 msb_n_111 msb_n_112 msb_n_113 msb_n_114 msb_n_115 msb_n_116
+ msb_n_117 msb_n_118 msb_n_119 msb_n_120 msb_n_121 msb_n_122 msb_n_123 msb_n_124 msb_n_125 msb_n_126 msb_n_127 msb_n_128 msb_n_129
+ msb_n_130 msb_n_131 msb_n_132 msb_n_133 msb_n_134 msb_n_135 msb_n_136 msb_n_137 msb_n_138 msb_n_139 msb_n_140 msb_n_141 msb_n_142
+ msb_n_143 msb_n_144 msb_n_145 msb_n_146 msb_n_147 msb_n_148 msb_n_149 msb_n_150 msb_n_151 msb_n_152 msb_n_153 msb_n_154 msb_n_155
+ msb_n_156 msb_n_157 msb_n_158 msb_n_159 msb_n_160 msb_n_161 msb_n_162 msb_n_163 msb_n_164 msb_n_165 msb_n_166 msb_n_167 msb_n_168
+ msb_n_169 msb_n_170 msb_n_171 msb_n_172 msb_n_173 msb_n_174 msb_n_175 msb_n_176 msb_n_177 msb_n_178 msb_n_179 msb_n_180 msb_n_181
+ msb_n_182 msb_n_183 msb_n_184 msb_n_185 msb_n_186 msb_n_187 msb_n_188 msb_n_189 msb_n_190 msb_n_191 msb_n_192 msb_n_193 msb_n_194
+ msb_n_195 msb_n_196 msb_n_197 msb_n_198 msb_n_199 msb_n_200 msb_n_201 msb_n_202 msb_n_203 msb_n_204 msb_n_205 msb_n_206 msb_n_207
+ msb_n_208 msb_n_209 msb_n_210 msb_n_211 msb_n_212 msb_n_213 msb_n_214 msb_n_215 msb_n_216 msb_n_217 msb_n_218 msb_n_219 msb_n_220
+ msb_n_221 msb_n_222 msb_n_223 msb_n_224 msb_n_225 msb_n_226 msb_n_227 msb_n_228 msb_n_229 msb_n_230 msb_n_231 msb_n_232 msb_n_233
+ msb_n_234 msb_n_235 msb_n_236 msb_n_237 msb_n_238 msb_n_239 msb_n_240 msb_n_241 msb_n_242 msb_n_243 msb_n_244 msb_n_245 msb_n_246
+ msb_n_247 msb_n_248 msb_n_249 msb_n_250 msb_n_251 msb_n_252 msb_n_253 msb_n_254 msb_n_255 msb_side

* row and column wiring
cwire_row0 l_row_0 vss 10f
cwire_row1 l_row_1 vss 10f
cwire_row2 l_row_2 vss 10f
cwire_row3 l_row_3 vss 10f
cwire_row4 l_row_4 vss 10f
cwire_row5 l_row_5 vss 10f
cwire_row6 l_row_6 vss 10f
cwire_row7 l_row_7 vss 10f
cwire_row8 l_row_8 vss 10f
cwire_row9 l_row_9 vss 10f
cwire_row10 l_row_10 vss 10f
cwire_row11 l_row_11 vss 10f
cwire_row12 l_row_12 vss 10f
cwire_row13 l_row_13 vss 10f
cwire_row14 l_row_14 vss 10f
cwire_row15 l_row_15 vss 10f
cwire_col0 l_col_0 vss 10f
cwire_col1 l_col_1 vss 10f
cwire_col2 l_col_2 vss 10f
cwire_col3 l_col_3 vss 10f
cwire_col4 l_col_4 vss 10f
cwire_col5 l_col_5 vss 10f
cwire_col6 l_col_6 vss 10f
cwire_col7 l_col_7 vss 10f
cwire_col8 l_col_8 vss 10f
cwire_col9 l_col_9 vss 10f
cwire_col10 l_col_10 vss 10f
cwire_col11 l_col_11 vss 10f
cwire_col12 l_col_12 vss 10f
cwire_col13 l_col_13 vss 10f
cwire_col14 l_col_14 vss 10f
cwire_col15 l_col_15 vss 10f

* bits 7 to 3, the second step of 8, bits 2 to 0 and the dummy
xbit_p7 c_dn_p_9 vref vdd vss bit_p_7 bit_driver
xbit_p6 c_dn_p_8 vref vdd vss bit_p_6 bit_driver
xbit_p5 c_dn_p_7 vref vdd vss bit_p_5 bit_driver
xbit_p4 c_dn_p_6 vref vdd vss bit_p_4 bit_driver
xbit_p3 c_dn_p_5 vref vdd vss bit_p_3 bit_driver
xredundant_p c_dn_p_4 vref vdd vss redundant_p bit_driver
xbit_p2 c_dn_p_3 vref vdd vss bit_p_2 bit_driver
xbit_p1 c_dn_p_2 vref vdd vss bit_p_1 bit_driver
xbit_p0 c_dn_p_1 vref vdd vss bit_p_0 bit_driver
xdum_p c_dn_p_0 vref vdd vss dum_p bit_driver
xbit_n7 c_dn_n_9 vref vdd vss bit_n_7 bit_driver
xbit_n6 c_dn_n_8 vref vdd vss bit_n_6 bit_driver
xbit_n5 c_dn_n_7 vref vdd vss bit_n_5 bit_driver
xbit_n4 c_dn_n_6 vref vdd vss bit_n_4 bit_driver
xbit_n3 c_dn_n_5 vref vdd vss bit_n_3 bit_driver
xredundant_n c_dn_n_4 vref vdd vss redundant_n bit_driver
xbit_n2 c_dn_n_3 vref vdd vss bit_n_2 bit_driver
xbit_n1 c_dn_n_2 vref vdd vss bit_n_1 bit_driver
xbit_n0 c_dn_n_1 vref vdd vss bit_n_0 bit_driver
xdum_n c_dn_n_0 vref vdd vss dum_n bit_driver

* offset bank drivers
xcof_p7 c_cofdn_p_7 vref vdd vss cof_p_7 bit_driver
xcof_p6 c_cofdn_p_6 vref vdd vss cof_p_6 bit_driver
xcof_p5 c_cofdn_p_5 vref vdd vss cof_p_5 bit_driver
xcof_p4 c_cofdn_p_4 vref vdd vss cof_p_4 bit_driver
xcof_p3 c_cofdn_p_3 vref vdd vss cof_p_3 bit_driver
xcof_p2 c_cofdn_p_2 vref vdd vss cof_p_2 bit_driver
xcof_p1 c_cofdn_p_1 vref vdd vss cof_p_1 bit_driver
xcof_p0 c_cofdn_p_0 vref vdd vss cof_p_0 bit_driver
xcof_n7 c_cofdn_n_7 vref vdd vss cof_n_7 bit_driver
xcof_n6 c_cofdn_n_6 vref vdd vss cof_n_6 bit_driver
xcof_n5 c_cofdn_n_5 vref vdd vss cof_n_5 bit_driver
xcof_n4 c_cofdn_n_4 vref vdd vss cof_n_4 bit_driver
xcof_n3 c_cofdn_n_3 vref vdd vss cof_n_3 bit_driver
xcof_n2 c_cofdn_n_2 vref vdd vss cof_n_2 bit_driver
xcof_n1 c_cofdn_n_1 vref vdd vss cof_n_1 bit_driver
xcof_n0 c_cofdn_n_0 vref vdd vss cof_n_0 bit_driver

* reference decoupling, 18 pF
xdecap_ref0 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_ref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_ref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_ref3 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_ref4 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_ref5 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_ref6 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_ref7 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_ref8 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_ref9 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-down control and the switched logic supply
xwake pd clk vdd vss vddl clk_l rst_n iso_n ready wake_gate
xdecap_vddl0 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_vddl1 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_vddl2 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_vddl3 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_vddl4 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_vddl5 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_vddl6 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_vddl7 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_vddl8 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_vddl9 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_vddl10 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* isolation clamps
* Every line from the logic into a vdd or vref gate is held low in power-down.
* Column lines need none, because a clamped MSB line holds dnb high and each
* column nor2 then has its pull-up stack off. Row lines need none either,
* because their drivers sit on vddl, which falls to 0 V in power-down, so the
* row decoder's inputs stay low (0.167 uA at fast_hot, powerdown bench).
* The C_OF lines are clamped high instead, so the bank's bottom plates stay
* low through power-down and do not fall onto a held bridge node at wake.
xiso_sample l_sample iso_n vss vss vdd vdd c_sample sky130_fd_sc_hd__and2_1
xiso_cmp_clk l_cmp_clk iso_n vss vss vdd vdd c_cmp_clk sky130_fd_sc_hd__and2_1
xiso_dn_p_10 l_dn_p_10 iso_n vss vss vdd vdd c_dn_p_10 sky130_fd_sc_hd__and2_1
xiso_dn_p_9 l_dn_p_9 iso_n vss vss vdd vdd c_dn_p_9 sky130_fd_sc_hd__and2_1
xiso_dn_p_8 l_dn_p_8 iso_n vss vss vdd vdd c_dn_p_8 sky130_fd_sc_hd__and2_1
xiso_dn_p_7 l_dn_p_7 iso_n vss vss vdd vdd c_dn_p_7 sky130_fd_sc_hd__and2_1
xiso_dn_p_6 l_dn_p_6 iso_n vss vss vdd vdd c_dn_p_6 sky130_fd_sc_hd__and2_1
xiso_dn_p_5 l_dn_p_5 iso_n vss vss vdd vdd c_dn_p_5 sky130_fd_sc_hd__and2_1
xiso_dn_p_4 l_dn_p_4 iso_n vss vss vdd vdd c_dn_p_4 sky130_fd_sc_hd__and2_1
xiso_dn_p_3 l_dn_p_3 iso_n vss vss vdd vdd c_dn_p_3 sky130_fd_sc_hd__and2_1
xiso_dn_p_2 l_dn_p_2 iso_n vss vss vdd vdd c_dn_p_2 sky130_fd_sc_hd__and2_1
xiso_dn_p_1 l_dn_p_1 iso_n vss vss vdd vdd c_dn_p_1 sky130_fd_sc_hd__and2_1
xiso_dn_p_0 l_dn_p_0 iso_n vss vss vdd vdd c_dn_p_0 sky130_fd_sc_hd__and2_1
xiso_dn_n_10 l_dn_n_10 iso_n vss vss vdd vdd c_dn_n_10 sky130_fd_sc_hd__and2_1
xiso_dn_n_9 l_dn_n_9 iso_n vss vss vdd vdd c_dn_n_9 sky130_fd_sc_hd__and2_1
xiso_dn_n_8 l_dn_n_8 iso_n vss vss vdd vdd c_dn_n_8 sky130_fd_sc_hd__and2_1
xiso_dn_n_7 l_dn_n_7 iso_n vss vss vdd vdd c_dn_n_7 sky130_fd_sc_hd__and2_1
xiso_dn_n_6 l_dn_n_6 iso_n vss vss vdd vdd c_dn_n_6 sky130_fd_sc_hd__and2_1
xiso_dn_n_5 l_dn_n_5 iso_n vss vss vdd vdd c_dn_n_5 sky130_fd_sc_hd__and2_1
xiso_dn_n_4 l_dn_n_4 iso_n vss vss vdd vdd c_dn_n_4 sky130_fd_sc_hd__and2_1
xiso_dn_n_3 l_dn_n_3 iso_n vss vss vdd vdd c_dn_n_3 sky130_fd_sc_hd__and2_1
xiso_dn_n_2 l_dn_n_2 iso_n vss vss vdd vdd c_dn_n_2 sky130_fd_sc_hd__and2_1
xiso_dn_n_1 l_dn_n_1 iso_n vss vss vdd vdd c_dn_n_1 sky130_fd_sc_hd__and2_1
xiso_dn_n_0 l_dn_n_0 iso_n vss vss vdd vdd c_dn_n_0 sky130_fd_sc_hd__and2_1
xiso_cofdn_p_7 l_cofdn_p_7 iso_n vss vss vdd vdd c_cofdn_p_7 sky130_fd_sc_hd__or2b_1
xiso_cofdn_p_6 l_cofdn_p_6 iso_n vss vss vdd vdd c_cofdn_p_6 sky130_fd_sc_hd__or2b_1
xiso_cofdn_p_5 l_cofdn_p_5 iso_n vss vss vdd vdd c_cofdn_p_5 sky130_fd_sc_hd__or2b_1
xiso_cofdn_p_4 l_cofdn_p_4 iso_n vss vss vdd vdd c_cofdn_p_4 sky130_fd_sc_hd__or2b_1
xiso_cofdn_p_3 l_cofdn_p_3 iso_n vss vss vdd vdd c_cofdn_p_3 sky130_fd_sc_hd__or2b_1
xiso_cofdn_p_2 l_cofdn_p_2 iso_n vss vss vdd vdd c_cofdn_p_2 sky130_fd_sc_hd__or2b_1
xiso_cofdn_p_1 l_cofdn_p_1 iso_n vss vss vdd vdd c_cofdn_p_1 sky130_fd_sc_hd__or2b_1
xiso_cofdn_p_0 l_cofdn_p_0 iso_n vss vss vdd vdd c_cofdn_p_0 sky130_fd_sc_hd__or2b_1
xiso_cofdn_n_7 l_cofdn_n_7 iso_n vss vss vdd vdd c_cofdn_n_7 sky130_fd_sc_hd__or2b_1
xiso_cofdn_n_6 l_cofdn_n_6 iso_n vss vss vdd vdd c_cofdn_n_6 sky130_fd_sc_hd__or2b_1
xiso_cofdn_n_5 l_cofdn_n_5 iso_n vss vss vdd vdd c_cofdn_n_5 sky130_fd_sc_hd__or2b_1
xiso_cofdn_n_4 l_cofdn_n_4 iso_n vss vss vdd vdd c_cofdn_n_4 sky130_fd_sc_hd__or2b_1
xiso_cofdn_n_3 l_cofdn_n_3 iso_n vss vss vdd vdd c_cofdn_n_3 sky130_fd_sc_hd__or2b_1
xiso_cofdn_n_2 l_cofdn_n_2 iso_n vss vss vdd vdd c_cofdn_n_2 sky130_fd_sc_hd__or2b_1
xiso_cofdn_n_1 l_cofdn_n_1 iso_n vss vss vdd vdd c_cofdn_n_1 sky130_fd_sc_hd__or2b_1
xiso_cofdn_n_0 l_cofdn_n_0 iso_n vss vss vdd vdd c_cofdn_n_0 sky130_fd_sc_hd__or2b_1
* The reset lines swing to vref, so that a held plate pushed below ground
* leaves the reset switch within 1.95 V gate to drain, which a gate at vdd and
* its edge overshoot do not at fast_hot.
xiso_tp_rst l_tp_rst iso_n vss vss vref vref c_tp_rst sky130_fd_sc_hd__and2_1
xiso_br_rst l_br_rst iso_n vss vss vref vref c_br_rst sky130_fd_sc_hd__and2_1
xiso_dout_14 l_dout_14 iso_n vss vss vdd vdd dout_14 sky130_fd_sc_hd__and2_1
xiso_dout_13 l_dout_13 iso_n vss vss vdd vdd dout_13 sky130_fd_sc_hd__and2_1
xiso_dout_12 l_dout_12 iso_n vss vss vdd vdd dout_12 sky130_fd_sc_hd__and2_1
xiso_dout_11 l_dout_11 iso_n vss vss vdd vdd dout_11 sky130_fd_sc_hd__and2_1
xiso_dout_10 l_dout_10 iso_n vss vss vdd vdd dout_10 sky130_fd_sc_hd__and2_1
xiso_dout_9 l_dout_9 iso_n vss vss vdd vdd dout_9 sky130_fd_sc_hd__and2_1
xiso_dout_8 l_dout_8 iso_n vss vss vdd vdd dout_8 sky130_fd_sc_hd__and2_1
xiso_dout_7 l_dout_7 iso_n vss vss vdd vdd dout_7 sky130_fd_sc_hd__and2_1
xiso_dout_6 l_dout_6 iso_n vss vss vdd vdd dout_6 sky130_fd_sc_hd__and2_1
xiso_dout_5 l_dout_5 iso_n vss vss vdd vdd dout_5 sky130_fd_sc_hd__and2_1
xiso_dout_4 l_dout_4 iso_n vss vss vdd vdd dout_4 sky130_fd_sc_hd__and2_1
xiso_dout_3 l_dout_3 iso_n vss vss vdd vdd dout_3 sky130_fd_sc_hd__and2_1
xiso_dout_2 l_dout_2 iso_n vss vss vdd vdd dout_2 sky130_fd_sc_hd__and2_1
xiso_dout_1 l_dout_1 iso_n vss vss vdd vdd dout_1 sky130_fd_sc_hd__and2_1
xiso_dout_0 l_dout_0 iso_n vss vss vdd vdd dout_0 sky130_fd_sc_hd__and2_1
xiso_valid l_valid iso_n vss vss vdd vdd valid sky130_fd_sc_hd__and2_1

* logic
xlogic clk_l rst_n mode reps_1 reps_0 cmp_p cmp_n l_sample l_cmp_clk l_dn_p_10 l_dn_p_9 l_dn_p_8 l_dn_p_7 l_dn_p_6 l_dn_p_5 l_dn_p_4
+ l_dn_p_3 l_dn_p_2 l_dn_p_1 l_dn_p_0 l_dn_n_10 l_dn_n_9 l_dn_n_8 l_dn_n_7 l_dn_n_6 l_dn_n_5 l_dn_n_4 l_dn_n_3 l_dn_n_2 l_dn_n_1 l_dn_n_0 l_row_15
+ l_row_14 l_row_13 l_row_12 l_row_11 l_row_10 l_row_9 l_row_8 l_row_7 l_row_6 l_row_5 l_row_4 l_row_3 l_row_2 l_row_1 l_row_0 l_col_15
+ l_col_14 l_col_13 l_col_12 l_col_11 l_col_10 l_col_9 l_col_8 l_col_7 l_col_6 l_col_5 l_col_4 l_col_3 l_col_2 l_col_1 l_col_0 l_cofdn_p_7
+ l_cofdn_p_6 l_cofdn_p_5 l_cofdn_p_4 l_cofdn_p_3 l_cofdn_p_2 l_cofdn_p_1 l_cofdn_p_0 l_cofdn_n_7 l_cofdn_n_6 l_cofdn_n_5 l_cofdn_n_4 l_cofdn_n_3 l_cofdn_n_2 l_cofdn_n_1 l_cofdn_n_0 l_tp_rst
+ l_br_rst l_dout_14 l_dout_13 l_dout_12 l_dout_11 l_dout_10 l_dout_9 l_dout_8 l_dout_7 l_dout_6 l_dout_5 l_dout_4 l_dout_3 l_dout_2 l_dout_1 l_dout_0
+ l_valid vddl vss
+ tally_fsm
.ends teak_tally
