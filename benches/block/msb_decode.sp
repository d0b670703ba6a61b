msb_side decode energy a conversion, unit selection, and leakage
.include ../../spice/teak_tally.spice
.options num_threads=1 method=gear klu

* SUPPLIES
* The side under test has its own vdd source so that its energy is read alone.
vsupply vdd 0 {vdd}
vside vdds 0 {vdd}
vref_src vref_ext 0 {vref}
rref vref_ext vref 50

* MSB LINE, ROW 5 AND COLUMN 9 THROUGH CLAMPS AS IN THE TOP LEVEL
* The side starts switched down. A conversion's two edges are the return to
* vref at 100 ns and the MSB step at 600 ns. The side stays down in
* authenticate mode, unit 89 is selected from 1300 ns to 1500 ns, and every
* unit returns to vref at 1700 ns, as in power-down.
vdn dn_src 0 pwl 0 {vdd} 100n {vdd} 100.2n 0 600n 0 600.2n {vdd} 1700n {vdd} 1700.2n 0
vsel sel_src 0 pwl 0 0 1300n 0 1300.2n {vdd} 1500n {vdd} 1500.2n 0
rdn dn_src dn_in 1k
rsel sel_src sel_in 1k
xclamp_dn dn_in vdd 0 0 vdd vdd dn sky130_fd_sc_hd__and2_1
xclamp_row sel_in vdd 0 0 vdd vdd row_5 sky130_fd_sc_hd__and2_1
xclamp_col sel_in vdd 0 0 vdd vdd col_9 sky130_fd_sc_hd__and2_1

* TOP PLATE RESET
* The top plate is held at 0 V until 50 ns, with every unit low, and then
* floats, so that its steps count the units that move and it never falls
* below ground.
vrst rst_src 0 pwl 0 {vdd} 50n {vdd} 50.2n 0
rrst rst_src rst_in 1k
xclamp_rst rst_in vdd 0 0 vdd vdd rst sky130_fd_sc_hd__and2_1
xrst top rst 0 reset_switch

* SIDE UNDER TEST
xdut dn 0 0 0 0 0 row_5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 col_9 0 0 0 0 0 0 vref vdds 0 out_0 out_1 out_2 out_3 out_4 out_5 out_6 out_7
+ out_8 out_9 out_10 out_11 out_12 out_13 out_14 out_15 out_16 out_17 out_18 out_19 out_20 out_21 out_22 out_23 out_24 out_25 out_26 out_27
+ out_28 out_29 out_30 out_31 out_32 out_33 out_34 out_35 out_36 out_37 out_38 out_39 out_40 out_41 out_42 out_43 out_44 out_45 out_46
+ out_47 out_48 out_49 out_50 out_51 out_52 out_53 out_54 out_55 out_56 out_57 out_58 out_59 out_60 out_61 out_62 out_63 out_64 out_65
+ out_66 out_67 out_68 out_69 out_70 out_71 out_72 out_73 out_74 out_75 out_76 out_77 out_78 out_79 out_80 out_81 out_82 out_83 out_84
+ out_85 out_86 out_87 out_88 out_89 out_90 out_91 out_92 out_93 out_94 out_95 out_96 out_97 out_98 out_99 out_100 out_101 out_102 out_103
+ out_104 out_105 out_106 out_107 out_108 out_109 out_110 out_111 out_112 out_113 out_114 out_115 out_116 out_117 out_118 out_119 out_120
+ out_121 out_122 out_123 out_124 out_125 out_126 out_127 out_128 out_129 out_130 out_131 out_132 out_133 out_134 out_135 out_136 out_137
+ out_138 out_139 out_140 out_141 out_142 out_143 out_144 out_145 out_146 out_147 out_148 out_149 out_150 out_151 out_152 out_153 out_154
+ out_155 out_156 out_157 out_158 out_159 out_160 out_161 out_162 out_163 out_164 out_165 out_166 out_167 out_168 out_169 out_170 out_171
+ out_172 out_173 out_174 out_175 out_176 out_177 out_178 out_179 out_180 out_181 out_182 out_183 out_184 out_185 out_186 out_187 out_188
+ out_189 out_190 out_191 out_192 out_193 out_194 out_195 out_196 out_197 out_198 out_199 out_200 out_201 out_202 out_203 out_204 out_205
+ out_206 out_207 out_208 out_209 out_210 out_211 out_212 out_213 out_214 out_215 out_216 out_217 out_218 out_219 out_220 out_221 out_222
+ out_223 out_224 out_225 out_226 out_227 out_228 out_229 out_230 out_231 out_232 out_233 out_234 out_235 out_236 out_237 out_238 out_239
+ out_240 out_241 out_242 out_243 out_244 out_245 out_246 out_247 out_248 out_249 out_250 out_251 out_252 out_253 out_254 out_255 msb_side

* ARRAY
* The other half of the array and the comparator sit on the top plate as one
* grounded 270 fF capacitor.
xunit0 out_0 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit1 out_1 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit2 out_2 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit3 out_3 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4 out_4 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5 out_5 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit6 out_6 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit7 out_7 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit8 out_8 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit9 out_9 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit10 out_10 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit11 out_11 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit12 out_12 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit13 out_13 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit14 out_14 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit15 out_15 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit16 out_16 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit17 out_17 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit18 out_18 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit19 out_19 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit20 out_20 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit21 out_21 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit22 out_22 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit23 out_23 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit24 out_24 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit25 out_25 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit26 out_26 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit27 out_27 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit28 out_28 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit29 out_29 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit30 out_30 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit31 out_31 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit32 out_32 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit33 out_33 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit34 out_34 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit35 out_35 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit36 out_36 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit37 out_37 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit38 out_38 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit39 out_39 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit40 out_40 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit41 out_41 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit42 out_42 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit43 out_43 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit44 out_44 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit45 out_45 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit46 out_46 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit47 out_47 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit48 out_48 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit49 out_49 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit50 out_50 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit51 out_51 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit52 out_52 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit53 out_53 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit54 out_54 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit55 out_55 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit56 out_56 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit57 out_57 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit58 out_58 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit59 out_59 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit60 out_60 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit61 out_61 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit62 out_62 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit63 out_63 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit64 out_64 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit65 out_65 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit66 out_66 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit67 out_67 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit68 out_68 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit69 out_69 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit70 out_70 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit71 out_71 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit72 out_72 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit73 out_73 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit74 out_74 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit75 out_75 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit76 out_76 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit77 out_77 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit78 out_78 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit79 out_79 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit80 out_80 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit81 out_81 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit82 out_82 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit83 out_83 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit84 out_84 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit85 out_85 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit86 out_86 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit87 out_87 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit88 out_88 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit89 out_89 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit90 out_90 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit91 out_91 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit92 out_92 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit93 out_93 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit94 out_94 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit95 out_95 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit96 out_96 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit97 out_97 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit98 out_98 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit99 out_99 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit100 out_100 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit101 out_101 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit102 out_102 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit103 out_103 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit104 out_104 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit105 out_105 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit106 out_106 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit107 out_107 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit108 out_108 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit109 out_109 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit110 out_110 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit111 out_111 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit112 out_112 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit113 out_113 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit114 out_114 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit115 out_115 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit116 out_116 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit117 out_117 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit118 out_118 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit119 out_119 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit120 out_120 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit121 out_121 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit122 out_122 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit123 out_123 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit124 out_124 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit125 out_125 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit126 out_126 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit127 out_127 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit128 out_128 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit129 out_129 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit130 out_130 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit131 out_131 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit132 out_132 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit133 out_133 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit134 out_134 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit135 out_135 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit136 out_136 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit137 out_137 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit138 out_138 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit139 out_139 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit140 out_140 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit141 out_141 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit142 out_142 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit143 out_143 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit144 out_144 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit145 out_145 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit146 out_146 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit147 out_147 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit148 out_148 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit149 out_149 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit150 out_150 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit151 out_151 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit152 out_152 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit153 out_153 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit154 out_154 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit155 out_155 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit156 out_156 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit157 out_157 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit158 out_158 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit159 out_159 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit160 out_160 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit161 out_161 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit162 out_162 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit163 out_163 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit164 out_164 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit165 out_165 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit166 out_166 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit167 out_167 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit168 out_168 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit169 out_169 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit170 out_170 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit171 out_171 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit172 out_172 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit173 out_173 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit174 out_174 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit175 out_175 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit176 out_176 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit177 out_177 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit178 out_178 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit179 out_179 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit180 out_180 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit181 out_181 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit182 out_182 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit183 out_183 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit184 out_184 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit185 out_185 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit186 out_186 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit187 out_187 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit188 out_188 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit189 out_189 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit190 out_190 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit191 out_191 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit192 out_192 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit193 out_193 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit194 out_194 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit195 out_195 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit196 out_196 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit197 out_197 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit198 out_198 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit199 out_199 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit200 out_200 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit201 out_201 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit202 out_202 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit203 out_203 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit204 out_204 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit205 out_205 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit206 out_206 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit207 out_207 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit208 out_208 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit209 out_209 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit210 out_210 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit211 out_211 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit212 out_212 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit213 out_213 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit214 out_214 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit215 out_215 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit216 out_216 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit217 out_217 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit218 out_218 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit219 out_219 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit220 out_220 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit221 out_221 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit222 out_222 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit223 out_223 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit224 out_224 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit225 out_225 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit226 out_226 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit227 out_227 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit228 out_228 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit229 out_229 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit230 out_230 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit231 out_231 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit232 out_232 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit233 out_233 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit234 out_234 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit235 out_235 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit236 out_236 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit237 out_237 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit238 out_238 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit239 out_239 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit240 out_240 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit241 out_241 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit242 out_242 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit243 out_243 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit244 out_244 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit245 out_245 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit246 out_246 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit247 out_247 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit248 out_248 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit249 out_249 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit250 out_250 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit251 out_251 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit252 out_252 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit253 out_253 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit254 out_254 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit255 out_255 top sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xrest top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=13

.tran 0.1n 2000n 0 2n

.control
save v(vdds) v(vref_ext) v(top) v(out_0) v(out_88) v(out_89) v(out_73) v(out_255) i(vside) i(vref_src)
run

* CONVERT
meas tran e_side integ i(vside) from=50n to=1000n
meas tran e_ref integ i(vref_src) from=50n to=1000n
meas tran vdd_level find v(vdds) at=40n
meas tran vref_level find v(vref_ext) at=40n
meas tran top_low find v(top) at=95n
meas tran top_high find v(top) at=590n
meas tran high_0 find v(out_0) at=590n
meas tran low_0 find v(out_0) at=990n
meas tran low_255 find v(out_255) at=990n
let convert_vdd_pj = -e_side * vdd_level * 1e12
let convert_vref_pj = -e_ref * vref_level * 1e12
let convert_low_mv = max(abs(low_0), abs(low_255)) * 1e3
let convert_high_mv = abs(high_0 - vref_level) * 1e3

* AUTHENTICATE
* units_up counts the units that rose with unit 89, from the top-plate step
* against the step of all 256 in convert mode.
meas tran top_reset find v(top) at=1290n
meas tran top_select find v(top) at=1490n
meas tran selected find v(out_89) at=1490n
meas tran same_row find v(out_88) at=1490n
meas tran same_column find v(out_73) at=1490n
meas tran elsewhere find v(out_0) at=1490n
let units_up = 256 * (top_select - top_reset) / (top_high - top_low)
let selected_mv = abs(selected - vref_level) * 1e3
let deselected_mv = max(max(abs(same_row), abs(same_column)), abs(elsewhere)) * 1e3

* LEAKAGE
* Every unit at vref, as in power-down, late in the last state.
meas tran ileak_side avg i(vside) from=1900n to=2000n
meas tran ileak_ref avg i(vref_src) from=1900n to=2000n
let leak_per_driver_na = abs(ileak_side + ileak_ref) / 256 * 1e9

echo "convert_vdd_pj = $&convert_vdd_pj"
echo "convert_vref_pj = $&convert_vref_pj"
echo "convert_low_mv = $&convert_low_mv"
echo "convert_high_mv = $&convert_high_mv"
echo "units_up = $&units_up"
echo "selected_mv = $&selected_mv"
echo "deselected_mv = $&deselected_mv"
echo "leak_per_driver_na = $&leak_per_driver_na"
.endc
.end
