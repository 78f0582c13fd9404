* cascode_main as signoff extract wrote it at the collector risers (commit 017fe56)
* cascode_main, extracted by Magic
.subckt cascode_main IN_P IN_N OUT_P OUT_N VCB VSS
X0 well_n1_015_12 IN_P VSS rppd l=0.655u w=4u b=0
X1 well_59_285_12 IN_N VSS rppd l=0.655u w=4u b=0
X2 well_52_585_12 IN_P VSS rppd l=0.655u w=4u b=0
X3 IN_P well_32_485_0_44 VSS rppd l=0.655u w=4u b=0
X4 ce_p IN_N cap_cmim l=2.3u w=2.3u
X5 well_25_785_12 IN_P VSS rppd l=0.655u w=4u b=0
X6 well_19_085_12 IN_N VSS rppd l=0.655u w=4u b=0
X7 ce_n IN_P cap_cmim l=2.3u w=2.3u
X8 well_39_185_12 IN_P VSS rppd l=0.655u w=4u b=0
X9 well_45_885_12 IN_N VSS rppd l=0.655u w=4u b=0
X10 emitter_ VSS VSS rppd l=0.5u w=4u b=0
X11 well_32_485_12 IN_N VSS rppd l=0.655u w=4u b=0
X12 emitter_______________ VSS VSS rppd l=0.5u w=4u b=0
X13 emitter___________________ VSS VSS rppd l=0.5u w=4u b=0
X14 IN_N well_25_785_0_44 VSS rppd l=0.655u w=4u b=0
X15 orc_p VSS cap_cmim l=18.25u w=18.25u
X16 IN_N well_12_385_0_44 VSS rppd l=0.655u w=4u b=0
X17 emitter_____ VSS VSS rppd l=0.5u w=4u b=0
X18 emitter_______ VSS VSS rppd l=0.5u w=4u b=0
X19 emitter___________ VSS VSS rppd l=0.5u w=4u b=0
X20 emitter_____________ VSS VSS rppd l=0.5u w=4u b=0
X21 emitter_________ VSS VSS rppd l=0.5u w=4u b=0
X22 VSS emitter VSS rppd l=0.5u w=4u b=0
X23 VSS emitter______________ VSS rppd l=0.5u w=4u b=0
X24 VSS emitter__________________ VSS rppd l=0.5u w=4u b=0
X25 IN_P well_5_685_0_44 VSS rppd l=0.655u w=4u b=0
X26 IN_P well_19_085_0_44 VSS rppd l=0.655u w=4u b=0
X27 IN_P well_59_285_0_44 VSS rppd l=0.655u w=4u b=0
X28 VCB VSS cap_cmim l=23.4u w=27.3u
X29 well_12_385_12 IN_P VSS rppd l=0.655u w=4u b=0
X30 well_5_685_12 IN_N VSS rppd l=0.655u w=4u b=0
X31 VSS emitter______ VSS rppd l=0.5u w=4u b=0
X32 VSS emitter____ VSS rppd l=0.5u w=4u b=0
X33 VSS emitter____________ VSS rppd l=0.5u w=4u b=0
X34 VSS emitter________ VSS rppd l=0.5u w=4u b=0
X35 VSS emitter__________ VSS rppd l=0.5u w=4u b=0
X36 IN_N well_n1_015_0_44 VSS rppd l=0.655u w=4u b=0
X37 IN_N well_52_585_0_44 VSS rppd l=0.655u w=4u b=0
X38 orc_n VSS cap_cmim l=18.25u w=18.25u
X39 emitter___ VSS VSS rppd l=0.5u w=4u b=0
X40 emitter_________________ VSS VSS rppd l=0.5u w=4u b=0
X41 orc_p OUT_P VSS rppd l=11.27u w=6u b=0
X42 IN_P well_45_885_0_44 VSS rppd l=0.655u w=4u b=0
X43 VSS emitter__ VSS rppd l=0.5u w=4u b=0
X44 VSS emitter________________ VSS rppd l=0.5u w=4u b=0
X45 VCB VSS cap_cmim l=23.4u w=27.3u
X46 IN_N well_39_185_0_44 VSS rppd l=0.655u w=4u b=0
X47 orc_n OUT_N VSS rppd l=11.27u w=6u b=0
X48 OUT_P VCB ce_p VSS npn13g2 nx=5
X49 OUT_P VCB ce_p VSS npn13g2 nx=5
X50 OUT_N VCB ce_n VSS npn13g2 nx=5
X51 OUT_N VCB ce_n VSS npn13g2 nx=5
X52 ce_p well_n1_015_12 emitter_ VSS npn13g2 nx=1
X53 ce_p well_5_685_0_44 emitter________________ VSS npn13g2 nx=1
X54 ce_n well_52_585_0_44 emitter______________ VSS npn13g2 nx=1
X55 ce_n well_25_785_0_44 emitter______ VSS npn13g2 nx=1
X56 ce_p well_19_085_0_44 emitter____ VSS npn13g2 nx=1
X57 ce_p well_52_585_12 emitter_______________ VSS npn13g2 nx=1
X58 ce_n well_59_285_12 emitter___________________ VSS npn13g2 nx=1
X59 ce_p well_45_885_0_44 emitter____________ VSS npn13g2 nx=1
X60 ce_n well_19_085_12 emitter_____ VSS npn13g2 nx=1
X61 ce_n well_39_185_0_44 emitter__________ VSS npn13g2 nx=1
X62 ce_p well_39_185_12 emitter___________ VSS npn13g2 nx=1
X63 ce_n well_n1_015_0_44 emitter VSS npn13g2 nx=1
X64 ce_n well_12_385_0_44 emitter__ VSS npn13g2 nx=1
X65 ce_p well_59_285_0_44 emitter__________________ VSS npn13g2 nx=1
X66 ce_n well_5_685_12 emitter_________________ VSS npn13g2 nx=1
X67 ce_p well_12_385_12 emitter___ VSS npn13g2 nx=1
X68 ce_n well_32_485_12 emitter_________ VSS npn13g2 nx=1
X69 ce_p well_25_785_12 emitter_______ VSS npn13g2 nx=1
X70 ce_n well_45_885_12 emitter_____________ VSS npn13g2 nx=1
X71 ce_p well_32_485_0_44 emitter________ VSS npn13g2 nx=1
Cw0 IN_N IN_P 2.42236e-14
Cw1 IN_N VCB 1.6342e-16
Cw2 IN_N VSS 1.49722e-14
Cw3 IN_N ce_n 1.24807e-15
Cw4 IN_N ce_p 2.43536e-15
Cw5 IN_N emitter 9.1728e-16
Cw6 IN_N emitter_ 6.531e-17
Cw7 IN_N emitter__ 9.235e-16
Cw8 IN_N emitter___ 8.029e-17
Cw9 IN_N emitter____ 8.029e-17
Cw10 IN_N emitter_____ 9.235e-16
Cw11 IN_N emitter______ 9.2379e-16
Cw12 IN_N emitter_______ 1.1282e-16
Cw13 IN_N emitter________ 8.058e-17
Cw14 IN_N emitter_________ 9.4099e-16
Cw15 IN_N emitter__________ 9.235e-16
Cw16 IN_N emitter___________ 8.029e-17
Cw17 IN_N emitter____________ 8.029e-17
Cw18 IN_N emitter_____________ 9.235e-16
Cw19 IN_N emitter______________ 9.235e-16
Cw20 IN_N emitter_______________ 8.029e-17
Cw21 IN_N emitter________________ 8.029e-17
Cw22 IN_N emitter_________________ 9.235e-16
Cw23 IN_N emitter__________________ 8.541e-17
Cw24 IN_N emitter___________________ 9.2865e-16
Cw25 IN_N net_11_4_4_34 1.289e-16
Cw26 IN_N net_11_4_6_155 6.94e-18
Cw27 IN_N net_11_4_9_475 3.149e-17
Cw28 IN_N net_18_1_4_34 3.149e-17
Cw29 IN_N net_18_1_7_815 6.94e-18
Cw30 IN_N net_18_1_9_475 1.289e-16
Cw31 IN_N net_24_8_4_34 1.2895e-16
Cw32 IN_N net_24_8_6_155 7.29e-18
Cw33 IN_N net_24_8_9_475 3.228e-17
Cw34 IN_N net_31_5_4_34 3.163e-17
Cw35 IN_N net_31_5_7_815 7.39e-18
Cw36 IN_N net_31_5_9_475 1.2968e-16
Cw37 IN_N net_38_2_4_34 1.289e-16
Cw38 IN_N net_38_2_6_155 6.94e-18
Cw39 IN_N net_38_2_9_475 3.149e-17
Cw40 IN_N net_44_9_4_34 3.149e-17
Cw41 IN_N net_44_9_7_815 6.94e-18
Cw42 IN_N net_44_9_9_475 1.289e-16
Cw43 IN_N net_4_7_4_34 3.149e-17
Cw44 IN_N net_4_7_7_815 6.94e-18
Cw45 IN_N net_4_7_9_475 1.289e-16
Cw46 IN_N net_51_6_4_34 1.289e-16
Cw47 IN_N net_51_6_6_155 6.94e-18
Cw48 IN_N net_51_6_9_475 3.149e-17
Cw49 IN_N net_58_3_4_34 3.179e-17
Cw50 IN_N net_58_3_7_815 7.14e-18
Cw51 IN_N net_58_3_9_475 1.2919e-16
Cw52 IN_N net_n2_4_34 1.2259e-16
Cw53 IN_N net_n2_6_155 6.94e-18
Cw54 IN_N net_n2_9_475 2.237e-17
Cw55 IN_N well_12_385_0_44 2.2387e-16
Cw56 IN_N well_12_385_12 4.019e-17
Cw57 IN_N well_19_085_0_44 4.019e-17
Cw58 IN_N well_19_085_12 2.2387e-16
Cw59 IN_N well_25_785_0_44 2.2408e-16
Cw60 IN_N well_25_785_12 4.939e-17
Cw61 IN_N well_32_485_0_44 4.04e-17
Cw62 IN_N well_32_485_12 2.5653e-16
Cw63 IN_N well_39_185_0_44 2.2387e-16
Cw64 IN_N well_39_185_12 4.019e-17
Cw65 IN_N well_45_885_0_44 4.019e-17
Cw66 IN_N well_45_885_12 2.2387e-16
Cw67 IN_N well_52_585_0_44 2.2387e-16
Cw68 IN_N well_52_585_12 4.019e-17
Cw69 IN_N well_59_285_0_44 4.037e-17
Cw70 IN_N well_59_285_12 2.2404e-16
Cw71 IN_N well_5_685_0_44 4.019e-17
Cw72 IN_N well_5_685_12 2.2387e-16
Cw73 IN_N well_n1_015_0_44 2.1799e-16
Cw74 IN_N well_n1_015_12 3.432e-17
Cw75 IN_P VCB 1.5809e-16
Cw76 IN_P VSS 1.62486e-14
Cw77 IN_P ce_n 1.30331e-15
Cw78 IN_P ce_p 1.48361e-15
Cw79 IN_P emitter 6.52e-17
Cw80 IN_P emitter_ 8.2258e-16
Cw81 IN_P emitter__ 6.557e-17
Cw82 IN_P emitter___ 8.1911e-16
Cw83 IN_P emitter____ 8.1911e-16
Cw84 IN_P emitter_____ 6.557e-17
Cw85 IN_P emitter______ 9.887e-17
Cw86 IN_P emitter_______ 8.1936e-16
Cw87 IN_P emitter________ 8.4101e-16
Cw88 IN_P emitter_________ 6.583e-17
Cw89 IN_P emitter__________ 6.557e-17
Cw90 IN_P emitter___________ 8.1911e-16
Cw91 IN_P emitter____________ 8.1911e-16
Cw92 IN_P emitter_____________ 6.557e-17
Cw93 IN_P emitter______________ 6.557e-17
Cw94 IN_P emitter_______________ 8.1911e-16
Cw95 IN_P emitter________________ 8.1911e-16
Cw96 IN_P emitter_________________ 6.557e-17
Cw97 IN_P emitter__________________ 8.1914e-16
Cw98 IN_P emitter___________________ 6.533e-17
Cw99 IN_P net_11_4_4_34 2.18e-18
Cw100 IN_P net_11_4_6_155 1.148e-17
Cw101 IN_P net_11_4_7_815 1.856e-17
Cw102 IN_P net_11_4_9_475 1.0018e-16
Cw103 IN_P net_18_1_4_34 1.0018e-16
Cw104 IN_P net_18_1_6_155 1.856e-17
Cw105 IN_P net_18_1_7_815 1.148e-17
Cw106 IN_P net_18_1_9_475 2.18e-18
Cw107 IN_P net_24_8_4_34 2.97e-18
Cw108 IN_P net_24_8_6_155 1.188e-17
Cw109 IN_P net_24_8_7_815 1.887e-17
Cw110 IN_P net_24_8_9_475 1.003e-16
Cw111 IN_P net_31_5_4_34 1.0197e-16
Cw112 IN_P net_31_5_6_155 1.896e-17
Cw113 IN_P net_31_5_7_815 1.179e-17
Cw114 IN_P net_31_5_9_475 2.3e-18
Cw115 IN_P net_38_2_4_34 2.18e-18
Cw116 IN_P net_38_2_6_155 1.148e-17
Cw117 IN_P net_38_2_7_815 1.856e-17
Cw118 IN_P net_38_2_9_475 1.0018e-16
Cw119 IN_P net_44_9_4_34 1.0018e-16
Cw120 IN_P net_44_9_6_155 1.856e-17
Cw121 IN_P net_44_9_7_815 1.148e-17
Cw122 IN_P net_44_9_9_475 2.18e-18
Cw123 IN_P net_4_7_4_34 1.0018e-16
Cw124 IN_P net_4_7_6_155 1.856e-17
Cw125 IN_P net_4_7_7_815 1.148e-17
Cw126 IN_P net_4_7_9_475 2.18e-18
Cw127 IN_P net_51_6_4_34 2.18e-18
Cw128 IN_P net_51_6_6_155 1.148e-17
Cw129 IN_P net_51_6_7_815 1.856e-17
Cw130 IN_P net_51_6_9_475 1.0018e-16
Cw131 IN_P net_58_3_4_34 1.0018e-16
Cw132 IN_P net_58_3_6_155 1.86e-17
Cw133 IN_P net_58_3_7_815 1.152e-17
Cw134 IN_P net_58_3_9_475 2.18e-18
Cw135 IN_P net_n2_4_34 5.38e-18
Cw136 IN_P net_n2_6_155 1.172e-17
Cw137 IN_P net_n2_7_815 1.88e-17
Cw138 IN_P net_n2_9_475 1.0338e-16
Cw139 IN_P well_12_385_0_44 2.4e-18
Cw140 IN_P well_12_385_12 1.6405e-16
Cw141 IN_P well_19_085_0_44 1.6405e-16
Cw142 IN_P well_19_085_12 2.4e-18
Cw143 IN_P well_25_785_0_44 1.008e-17
Cw144 IN_P well_25_785_12 1.6411e-16
Cw145 IN_P well_32_485_0_44 1.9339e-16
Cw146 IN_P well_32_485_12 2.45e-18
Cw147 IN_P well_39_185_0_44 2.4e-18
Cw148 IN_P well_39_185_12 1.6405e-16
Cw149 IN_P well_45_885_0_44 1.6405e-16
Cw150 IN_P well_45_885_12 2.4e-18
Cw151 IN_P well_52_585_0_44 2.4e-18
Cw152 IN_P well_52_585_12 1.6405e-16
Cw153 IN_P well_59_285_0_44 1.6405e-16
Cw154 IN_P well_59_285_12 2.4e-18
Cw155 IN_P well_5_685_0_44 1.6405e-16
Cw156 IN_P well_5_685_12 2.4e-18
Cw157 IN_P well_n1_015_0_44 9.23e-18
Cw158 IN_P well_n1_015_12 1.7089e-16
Cw159 OUT_N OUT_P 1.858e-17
Cw160 OUT_N VCB 6.0629e-16
Cw161 OUT_N VSS 9.87631e-15
Cw162 OUT_N ce_n 3.43999e-15
Cw163 OUT_N net_51_26_97 5.9077e-16
Cw164 OUT_N orc_n 1.1207e-16
Cw165 OUT_P VCB 6.0624e-16
Cw166 OUT_P VSS 1.01687e-14
Cw167 OUT_P ce_n 2.29e-18
Cw168 OUT_P ce_p 3.43898e-15
Cw169 OUT_P net_3_3_26_97 5.9077e-16
Cw170 OUT_P orc_p 1.1207e-16
Cw171 VCB VSS 1.73617e-14
Cw172 VCB ce_n 1.08114e-14
Cw173 VCB ce_p 1.07264e-14
Cw174 VCB emitter______ 8.63e-18
Cw175 VCB emitter_______ 1.182e-17
Cw176 VCB emitter________ 9.06e-18
Cw177 VCB emitter_________ 1.226e-17
Cw178 VCB net_24_8_4_34 1.08e-18
Cw179 VCB net_24_8_6_155 3.57e-18
Cw180 VCB net_24_8_7_815 3.57e-18
Cw181 VCB net_24_8_9_475 1.82e-18
Cw182 VCB net_31_5_4_34 2.05e-18
Cw183 VCB net_31_5_6_155 4.01e-18
Cw184 VCB net_31_5_7_815 4.01e-18
Cw185 VCB net_31_5_9_475 1.48e-18
Cw186 VCB net_3_3_26_97 1.673e-17
Cw187 VCB net_51_26_97 1.673e-17
Cw188 VCB orc_n 4.9124e-16
Cw189 VCB orc_p 4.9124e-16
Cw190 VCB well_25_785_0_44 9.77e-18
Cw191 VCB well_25_785_12 1.146e-17
Cw192 VCB well_32_485_0_44 9.06e-18
Cw193 VCB well_32_485_12 1.075e-17
Cw194 VSS ce_n 3.65167e-14
Cw195 VSS ce_p 3.55826e-14
Cw196 VSS emitter 1.16644e-15
Cw197 VSS emitter_ 1.17445e-15
Cw198 VSS emitter__ 1.08343e-15
Cw199 VSS emitter___ 1.09114e-15
Cw200 VSS emitter____ 1.08365e-15
Cw201 VSS emitter_____ 1.0764e-15
Cw202 VSS emitter______ 9.4615e-16
Cw203 VSS emitter_______ 9.5135e-16
Cw204 VSS emitter________ 9.7659e-16
Cw205 VSS emitter_________ 9.6973e-16
Cw206 VSS emitter__________ 1.05447e-15
Cw207 VSS emitter___________ 1.06193e-15
Cw208 VSS emitter____________ 1.12793e-15
Cw209 VSS emitter_____________ 1.12009e-15
Cw210 VSS emitter______________ 1.10416e-15
Cw211 VSS emitter_______________ 1.11192e-15
Cw212 VSS emitter________________ 1.066e-15
Cw213 VSS emitter_________________ 1.05888e-15
Cw214 VSS emitter__________________ 1.20218e-15
Cw215 VSS emitter___________________ 1.18825e-15
Cw216 VSS net_11_4_4_34 2.9153e-16
Cw217 VSS net_11_4_6_155 3.3516e-16
Cw218 VSS net_11_4_7_815 3.3516e-16
Cw219 VSS net_11_4_9_475 2.9347e-16
Cw220 VSS net_18_1_4_34 2.9344e-16
Cw221 VSS net_18_1_6_155 3.351e-16
Cw222 VSS net_18_1_7_815 3.351e-16
Cw223 VSS net_18_1_9_475 2.915e-16
Cw224 VSS net_24_8_4_34 2.8906e-16
Cw225 VSS net_24_8_6_155 3.2643e-16
Cw226 VSS net_24_8_7_815 3.2643e-16
Cw227 VSS net_24_8_9_475 2.8995e-16
Cw228 VSS net_31_5_4_34 2.9092e-16
Cw229 VSS net_31_5_6_155 3.2835e-16
Cw230 VSS net_31_5_7_815 3.2835e-16
Cw231 VSS net_31_5_9_475 2.8998e-16
Cw232 VSS net_38_2_4_34 2.9042e-16
Cw233 VSS net_38_2_6_155 3.3114e-16
Cw234 VSS net_38_2_7_815 3.3114e-16
Cw235 VSS net_38_2_9_475 2.9142e-16
Cw236 VSS net_3_3_26_97 7.07434e-15
Cw237 VSS net_44_9_4_34 2.9542e-16
Cw238 VSS net_44_9_6_155 3.3918e-16
Cw239 VSS net_44_9_7_815 3.3918e-16
Cw240 VSS net_44_9_9_475 2.9348e-16
Cw241 VSS net_4_7_4_34 2.9402e-16
Cw242 VSS net_4_7_6_155 3.3518e-16
Cw243 VSS net_4_7_7_815 3.3518e-16
Cw244 VSS net_4_7_9_475 2.9268e-16
Cw245 VSS net_51_26_97 7.07434e-15
Cw246 VSS net_51_6_4_34 2.9228e-16
Cw247 VSS net_51_6_6_155 3.3679e-16
Cw248 VSS net_51_6_7_815 3.3679e-16
Cw249 VSS net_51_6_9_475 2.9422e-16
Cw250 VSS net_58_3_4_34 3.0854e-16
Cw251 VSS net_58_3_6_155 3.4898e-16
Cw252 VSS net_58_3_7_815 3.4898e-16
Cw253 VSS net_58_3_9_475 3.0659e-16
Cw254 VSS net_n2_4_34 3.1013e-16
Cw255 VSS net_n2_6_155 3.4898e-16
Cw256 VSS net_n2_7_815 3.4898e-16
Cw257 VSS net_n2_9_475 3.1207e-16
Cw258 VSS orc_n 5.33832e-15
Cw259 VSS orc_p 5.33832e-15
Cw260 VSS well_12_385_0_44 9.2227e-16
Cw261 VSS well_12_385_12 9.2215e-16
Cw262 VSS well_19_085_0_44 9.2524e-16
Cw263 VSS well_19_085_12 9.2407e-16
Cw264 VSS well_25_785_0_44 9.0182e-16
Cw265 VSS well_25_785_12 9.0135e-16
Cw266 VSS well_32_485_0_44 8.8304e-16
Cw267 VSS well_32_485_12 8.8214e-16
Cw268 VSS well_39_185_0_44 9.1501e-16
Cw269 VSS well_39_185_12 9.1468e-16
Cw270 VSS well_45_885_0_44 9.5635e-16
Cw271 VSS well_45_885_12 9.5581e-16
Cw272 VSS well_52_585_0_44 9.3293e-16
Cw273 VSS well_52_585_12 9.3296e-16
Cw274 VSS well_59_285_0_44 9.6984e-16
Cw275 VSS well_59_285_12 9.6932e-16
Cw276 VSS well_5_685_0_44 9.509e-16
Cw277 VSS well_5_685_12 9.5004e-16
Cw278 VSS well_n1_015_0_44 9.934e-16
Cw279 VSS well_n1_015_12 9.9395e-16
Cw280 ce_n ce_p 2.23008e-14
Cw281 ce_n emitter 4.8783e-16
Cw282 ce_n emitter__ 4.8783e-16
Cw283 ce_n emitter_____ 4.8783e-16
Cw284 ce_n emitter______ 4.9559e-16
Cw285 ce_n emitter_______ 2.44e-18
Cw286 ce_n emitter________ 1.5337e-16
Cw287 ce_n emitter_________ 6.3712e-16
Cw288 ce_n emitter__________ 6.7542e-16
Cw289 ce_n emitter___________ 1.8874e-16
Cw290 ce_n emitter____________ 2.163e-17
Cw291 ce_n emitter_____________ 5.1029e-16
Cw292 ce_n emitter______________ 5.7422e-16
Cw293 ce_n emitter_______________ 8.694e-17
Cw294 ce_n emitter_________________ 4.8783e-16
Cw295 ce_n emitter__________________ 4.167e-17
Cw296 ce_n emitter___________________ 5.2911e-16
Cw297 ce_n net_24_8_6_155 1.46e-18
Cw298 ce_n net_24_8_7_815 1.46e-18
Cw299 ce_n net_31_5_4_34 5.23e-18
Cw300 ce_n net_31_5_6_155 1.287e-17
Cw301 ce_n net_31_5_7_815 1.287e-17
Cw302 ce_n net_31_5_9_475 3.71e-18
Cw303 ce_n net_38_2_4_34 5.63e-18
Cw304 ce_n net_38_2_6_155 1.645e-17
Cw305 ce_n net_38_2_7_815 1.645e-17
Cw306 ce_n net_38_2_9_475 7.35e-18
Cw307 ce_n net_44_9_4_34 3.11e-18
Cw308 ce_n net_44_9_6_155 6.94e-18
Cw309 ce_n net_44_9_7_815 6.94e-18
Cw310 ce_n net_44_9_9_475 2.27e-18
Cw311 ce_n net_51_26_97 3.382e-17
Cw312 ce_n net_51_6_4_34 3.53e-18
Cw313 ce_n net_51_6_6_155 9.64e-18
Cw314 ce_n net_51_6_7_815 9.64e-18
Cw315 ce_n net_51_6_9_475 4.41e-18
Cw316 ce_n net_58_3_4_34 3.58e-18
Cw317 ce_n net_58_3_6_155 7.83e-18
Cw318 ce_n net_58_3_7_815 7.83e-18
Cw319 ce_n net_58_3_9_475 2.67e-18
Cw320 ce_n orc_n 4.032e-17
Cw321 ce_n well_12_385_0_44 1.848e-17
Cw322 ce_n well_19_085_12 1.848e-17
Cw323 ce_n well_25_785_0_44 1.904e-17
Cw324 ce_n well_32_485_0_44 3.859e-17
Cw325 ce_n well_32_485_12 5.598e-17
Cw326 ce_n well_39_185_0_44 9.813e-17
Cw327 ce_n well_39_185_12 8.1e-17
Cw328 ce_n well_45_885_0_44 1.37e-17
Cw329 ce_n well_45_885_12 3.153e-17
Cw330 ce_n well_52_585_0_44 7.085e-17
Cw331 ce_n well_52_585_12 5.317e-17
Cw332 ce_n well_59_285_0_44 1.349e-17
Cw333 ce_n well_59_285_12 3.131e-17
Cw334 ce_n well_5_685_12 1.848e-17
Cw335 ce_n well_n1_015_0_44 1.834e-17
Cw336 ce_p emitter 6.502e-17
Cw337 ce_p emitter_ 5.5285e-16
Cw338 ce_p emitter__ 1.4435e-16
Cw339 ce_p emitter___ 6.3224e-16
Cw340 ce_p emitter____ 6.4096e-16
Cw341 ce_p emitter_____ 1.5317e-16
Cw342 ce_p emitter______ 1.9732e-16
Cw343 ce_p emitter_______ 6.9283e-16
Cw344 ce_p emitter________ 5.1805e-16
Cw345 ce_p emitter_________ 3.643e-17
Cw346 ce_p emitter__________ 2.782e-17
Cw347 ce_p emitter___________ 5.1565e-16
Cw348 ce_p emitter____________ 5.1565e-16
Cw349 ce_p emitter_____________ 2.782e-17
Cw350 ce_p emitter______________ 2.782e-17
Cw351 ce_p emitter_______________ 5.1565e-16
Cw352 ce_p emitter________________ 6.5433e-16
Cw353 ce_p emitter_________________ 1.6551e-16
Cw354 ce_p emitter__________________ 5.1565e-16
Cw355 ce_p emitter___________________ 2.782e-17
Cw356 ce_p net_11_4_4_34 5.45e-18
Cw357 ce_p net_11_4_6_155 1.414e-17
Cw358 ce_p net_11_4_7_815 1.414e-17
Cw359 ce_p net_11_4_9_475 6.87e-18
Cw360 ce_p net_18_1_4_34 7.07e-18
Cw361 ce_p net_18_1_6_155 1.464e-17
Cw362 ce_p net_18_1_7_815 1.464e-17
Cw363 ce_p net_18_1_9_475 5.51e-18
Cw364 ce_p net_24_8_4_34 5.82e-18
Cw365 ce_p net_24_8_6_155 1.499e-17
Cw366 ce_p net_24_8_7_815 1.499e-17
Cw367 ce_p net_24_8_9_475 6.76e-18
Cw368 ce_p net_31_5_6_155 1.46e-18
Cw369 ce_p net_31_5_7_815 1.46e-18
Cw370 ce_p net_3_3_26_97 3.382e-17
Cw371 ce_p net_4_7_4_34 5.71e-18
Cw372 ce_p net_4_7_6_155 1.229e-17
Cw373 ce_p net_4_7_7_815 1.229e-17
Cw374 ce_p net_4_7_9_475 3.89e-18
Cw375 ce_p net_n2_4_34 5.62e-18
Cw376 ce_p net_n2_6_155 8.23e-18
Cw377 ce_p net_n2_7_815 8.23e-18
Cw378 ce_p net_n2_9_475 6.57e-18
Cw379 ce_p orc_p 4.032e-17
Cw380 ce_p well_12_385_0_44 7.498e-17
Cw381 ce_p well_12_385_12 9.293e-17
Cw382 ce_p well_19_085_0_44 9.114e-17
Cw383 ce_p well_19_085_12 7.376e-17
Cw384 ce_p well_25_785_0_44 8.127e-17
Cw385 ce_p well_25_785_12 1.0104e-16
Cw386 ce_p well_32_485_0_44 2.452e-17
Cw387 ce_p well_32_485_12 9.67e-18
Cw388 ce_p well_39_185_0_44 5.65e-18
Cw389 ce_p well_39_185_12 2.329e-17
Cw390 ce_p well_45_885_0_44 2.329e-17
Cw391 ce_p well_45_885_12 5.65e-18
Cw392 ce_p well_52_585_0_44 5.65e-18
Cw393 ce_p well_52_585_12 2.329e-17
Cw394 ce_p well_59_285_0_44 2.25e-17
Cw395 ce_p well_59_285_12 4.87e-18
Cw396 ce_p well_5_685_0_44 5.629e-17
Cw397 ce_p well_5_685_12 3.848e-17
Cw398 ce_p well_n1_015_0_44 2.941e-17
Cw399 ce_p well_n1_015_12 4.705e-17
Cw400 emitter emitter________________ 2.62e-17
Cw401 emitter net_n2_4_34 2.404e-17
Cw402 emitter net_n2_6_155 7.537e-17
Cw403 emitter well_5_685_0_44 2.464e-17
Cw404 emitter well_n1_015_0_44 8.7198e-16
Cw405 emitter_ emitter_________________ 3.018e-17
Cw406 emitter_ net_4_7_9_475 1.7e-18
Cw407 emitter_ net_n2_7_815 7.537e-17
Cw408 emitter_ net_n2_9_475 3.277e-17
Cw409 emitter_ well_5_685_12 2.464e-17
Cw410 emitter_ well_n1_015_12 8.7198e-16
Cw411 emitter__ emitter____ 2.62e-17
Cw412 emitter__ emitter________________ 3.018e-17
Cw413 emitter__ net_11_4_4_34 2.404e-17
Cw414 emitter__ net_11_4_6_155 7.537e-17
Cw415 emitter__ net_4_7_4_34 1.7e-18
Cw416 emitter__ well_12_385_0_44 8.7198e-16
Cw417 emitter__ well_19_085_0_44 2.464e-17
Cw418 emitter___ emitter_____ 3.018e-17
Cw419 emitter___ emitter_________________ 2.62e-17
Cw420 emitter___ net_11_4_7_815 7.537e-17
Cw421 emitter___ net_11_4_9_475 3.277e-17
Cw422 emitter___ net_18_1_9_475 1.7e-18
Cw423 emitter___ well_12_385_12 8.7198e-16
Cw424 emitter___ well_19_085_12 2.464e-17
Cw425 emitter____ emitter______ 3.018e-17
Cw426 emitter____ net_18_1_4_34 3.277e-17
Cw427 emitter____ net_18_1_6_155 7.537e-17
Cw428 emitter____ net_24_8_4_34 1.7e-18
Cw429 emitter____ well_19_085_0_44 8.7198e-16
Cw430 emitter____ well_25_785_0_44 2.464e-17
Cw431 emitter_____ emitter_______ 2.62e-17
Cw432 emitter_____ net_11_4_9_475 1.7e-18
Cw433 emitter_____ net_18_1_7_815 7.537e-17
Cw434 emitter_____ net_18_1_9_475 2.404e-17
Cw435 emitter_____ well_19_085_12 8.7198e-16
Cw436 emitter_____ well_25_785_12 2.464e-17
Cw437 emitter______ emitter________ 2.62e-17
Cw438 emitter______ net_18_1_4_34 1.7e-18
Cw439 emitter______ net_24_8_4_34 2.404e-17
Cw440 emitter______ net_24_8_6_155 7.537e-17
Cw441 emitter______ well_25_785_0_44 8.7198e-16
Cw442 emitter______ well_32_485_0_44 2.464e-17
Cw443 emitter_______ emitter_________ 3.018e-17
Cw444 emitter_______ net_24_8_7_815 7.537e-17
Cw445 emitter_______ net_24_8_9_475 3.277e-17
Cw446 emitter_______ net_31_5_9_475 1.7e-18
Cw447 emitter_______ well_25_785_12 8.7198e-16
Cw448 emitter_______ well_32_485_12 2.464e-17
Cw449 emitter________ emitter__________ 3.018e-17
Cw450 emitter________ net_31_5_4_34 3.277e-17
Cw451 emitter________ net_31_5_6_155 7.537e-17
Cw452 emitter________ net_38_2_4_34 1.7e-18
Cw453 emitter________ well_32_485_0_44 8.7198e-16
Cw454 emitter________ well_39_185_0_44 2.464e-17
Cw455 emitter_________ emitter___________ 2.62e-17
Cw456 emitter_________ net_24_8_9_475 1.7e-18
Cw457 emitter_________ net_31_5_7_815 7.537e-17
Cw458 emitter_________ net_31_5_9_475 2.404e-17
Cw459 emitter_________ well_32_485_12 8.7198e-16
Cw460 emitter_________ well_39_185_12 2.464e-17
Cw461 emitter__________ emitter____________ 2.62e-17
Cw462 emitter__________ net_31_5_4_34 1.7e-18
Cw463 emitter__________ net_38_2_4_34 2.404e-17
Cw464 emitter__________ net_38_2_6_155 7.537e-17
Cw465 emitter__________ well_39_185_0_44 8.7198e-16
Cw466 emitter__________ well_45_885_0_44 2.464e-17
Cw467 emitter___________ emitter_____________ 3.018e-17
Cw468 emitter___________ net_38_2_7_815 7.537e-17
Cw469 emitter___________ net_38_2_9_475 3.277e-17
Cw470 emitter___________ net_44_9_9_475 1.7e-18
Cw471 emitter___________ well_39_185_12 8.7198e-16
Cw472 emitter___________ well_45_885_12 2.464e-17
Cw473 emitter____________ emitter______________ 3.018e-17
Cw474 emitter____________ net_44_9_4_34 3.277e-17
Cw475 emitter____________ net_44_9_6_155 7.537e-17
Cw476 emitter____________ net_51_6_4_34 1.7e-18
Cw477 emitter____________ well_45_885_0_44 8.7198e-16
Cw478 emitter____________ well_52_585_0_44 2.464e-17
Cw479 emitter_____________ emitter_______________ 2.62e-17
Cw480 emitter_____________ net_38_2_9_475 1.7e-18
Cw481 emitter_____________ net_44_9_7_815 7.537e-17
Cw482 emitter_____________ net_44_9_9_475 2.404e-17
Cw483 emitter_____________ well_45_885_12 8.7198e-16
Cw484 emitter_____________ well_52_585_12 2.464e-17
Cw485 emitter______________ emitter__________________ 2.62e-17
Cw486 emitter______________ net_44_9_4_34 1.7e-18
Cw487 emitter______________ net_51_6_4_34 2.404e-17
Cw488 emitter______________ net_51_6_6_155 7.537e-17
Cw489 emitter______________ well_52_585_0_44 8.7198e-16
Cw490 emitter______________ well_59_285_0_44 2.464e-17
Cw491 emitter_______________ emitter___________________ 3.018e-17
Cw492 emitter_______________ net_51_6_7_815 7.537e-17
Cw493 emitter_______________ net_51_6_9_475 3.277e-17
Cw494 emitter_______________ net_58_3_9_475 1.7e-18
Cw495 emitter_______________ well_52_585_12 8.7198e-16
Cw496 emitter_______________ well_59_285_12 2.464e-17
Cw497 emitter________________ net_11_4_4_34 1.7e-18
Cw498 emitter________________ net_4_7_4_34 3.277e-17
Cw499 emitter________________ net_4_7_6_155 7.537e-17
Cw500 emitter________________ well_12_385_0_44 2.464e-17
Cw501 emitter________________ well_5_685_0_44 8.7198e-16
Cw502 emitter_________________ net_4_7_7_815 7.537e-17
Cw503 emitter_________________ net_4_7_9_475 2.404e-17
Cw504 emitter_________________ net_n2_9_475 1.7e-18
Cw505 emitter_________________ well_12_385_12 2.464e-17
Cw506 emitter_________________ well_5_685_12 8.7198e-16
Cw507 emitter__________________ net_58_3_4_34 3.277e-17
Cw508 emitter__________________ net_58_3_6_155 7.537e-17
Cw509 emitter__________________ well_59_285_0_44 8.7198e-16
Cw510 emitter___________________ net_51_6_9_475 1.7e-18
Cw511 emitter___________________ net_58_3_7_815 7.537e-17
Cw512 emitter___________________ net_58_3_9_475 2.404e-17
Cw513 emitter___________________ well_59_285_12 8.7198e-16
Cw514 net_11_4_4_34 net_18_1_4_34 2.86e-18
Cw515 net_11_4_4_34 net_4_7_4_34 2.86e-18
Cw516 net_11_4_4_34 well_12_385_0_44 8.92e-17
Cw517 net_11_4_6_155 net_18_1_6_155 2.19e-18
Cw518 net_11_4_6_155 net_4_7_6_155 2.19e-18
Cw519 net_11_4_6_155 well_12_385_0_44 1.26e-18
Cw520 net_11_4_7_815 net_18_1_7_815 2.19e-18
Cw521 net_11_4_7_815 net_4_7_7_815 2.19e-18
Cw522 net_11_4_7_815 well_12_385_12 1.26e-18
Cw523 net_11_4_9_475 net_18_1_9_475 2.86e-18
Cw524 net_11_4_9_475 net_4_7_9_475 2.86e-18
Cw525 net_11_4_9_475 well_12_385_12 8.92e-17
Cw526 net_18_1_4_34 net_24_8_4_34 2.86e-18
Cw527 net_18_1_4_34 well_19_085_0_44 8.92e-17
Cw528 net_18_1_6_155 net_24_8_6_155 2.19e-18
Cw529 net_18_1_6_155 well_19_085_0_44 1.26e-18
Cw530 net_18_1_7_815 net_24_8_7_815 2.19e-18
Cw531 net_18_1_7_815 well_19_085_12 1.26e-18
Cw532 net_18_1_9_475 net_24_8_9_475 2.86e-18
Cw533 net_18_1_9_475 well_19_085_12 8.92e-17
Cw534 net_24_8_4_34 net_31_5_4_34 2.86e-18
Cw535 net_24_8_4_34 well_25_785_0_44 8.92e-17
Cw536 net_24_8_6_155 net_31_5_6_155 2.19e-18
Cw537 net_24_8_6_155 well_25_785_0_44 1.26e-18
Cw538 net_24_8_7_815 net_31_5_7_815 2.19e-18
Cw539 net_24_8_7_815 well_25_785_12 1.26e-18
Cw540 net_24_8_9_475 net_31_5_9_475 2.86e-18
Cw541 net_24_8_9_475 well_25_785_12 8.92e-17
Cw542 net_31_5_4_34 net_38_2_4_34 2.86e-18
Cw543 net_31_5_4_34 well_32_485_0_44 8.92e-17
Cw544 net_31_5_6_155 net_38_2_6_155 2.19e-18
Cw545 net_31_5_6_155 well_32_485_0_44 1.26e-18
Cw546 net_31_5_7_815 net_38_2_7_815 2.19e-18
Cw547 net_31_5_7_815 well_32_485_12 1.26e-18
Cw548 net_31_5_9_475 net_38_2_9_475 2.86e-18
Cw549 net_31_5_9_475 well_32_485_12 8.92e-17
Cw550 net_38_2_4_34 net_44_9_4_34 2.86e-18
Cw551 net_38_2_4_34 well_39_185_0_44 8.92e-17
Cw552 net_38_2_6_155 net_44_9_6_155 2.19e-18
Cw553 net_38_2_6_155 well_39_185_0_44 1.26e-18
Cw554 net_38_2_7_815 net_44_9_7_815 2.19e-18
Cw555 net_38_2_7_815 well_39_185_12 1.26e-18
Cw556 net_38_2_9_475 net_44_9_9_475 2.86e-18
Cw557 net_38_2_9_475 well_39_185_12 8.92e-17
Cw558 net_3_3_26_97 orc_p 9.8416e-16
Cw559 net_44_9_4_34 net_51_6_4_34 2.86e-18
Cw560 net_44_9_4_34 well_45_885_0_44 8.92e-17
Cw561 net_44_9_6_155 net_51_6_6_155 2.19e-18
Cw562 net_44_9_6_155 well_45_885_0_44 1.26e-18
Cw563 net_44_9_7_815 net_51_6_7_815 2.19e-18
Cw564 net_44_9_7_815 well_45_885_12 1.26e-18
Cw565 net_44_9_9_475 net_51_6_9_475 2.86e-18
Cw566 net_44_9_9_475 well_45_885_12 8.92e-17
Cw567 net_4_7_4_34 net_n2_4_34 2.86e-18
Cw568 net_4_7_4_34 well_5_685_0_44 8.92e-17
Cw569 net_4_7_6_155 net_n2_6_155 2.19e-18
Cw570 net_4_7_6_155 well_5_685_0_44 1.26e-18
Cw571 net_4_7_7_815 net_n2_7_815 2.19e-18
Cw572 net_4_7_7_815 well_5_685_12 1.26e-18
Cw573 net_4_7_9_475 net_n2_9_475 2.86e-18
Cw574 net_4_7_9_475 well_5_685_12 8.92e-17
Cw575 net_51_26_97 orc_n 9.8416e-16
Cw576 net_51_6_4_34 net_58_3_4_34 2.86e-18
Cw577 net_51_6_4_34 well_52_585_0_44 8.92e-17
Cw578 net_51_6_6_155 net_58_3_6_155 2.19e-18
Cw579 net_51_6_6_155 well_52_585_0_44 1.26e-18
Cw580 net_51_6_7_815 net_58_3_7_815 2.19e-18
Cw581 net_51_6_7_815 well_52_585_12 1.26e-18
Cw582 net_51_6_9_475 net_58_3_9_475 2.86e-18
Cw583 net_51_6_9_475 well_52_585_12 8.92e-17
Cw584 net_58_3_4_34 well_59_285_0_44 8.92e-17
Cw585 net_58_3_6_155 well_59_285_0_44 1.26e-18
Cw586 net_58_3_7_815 well_59_285_12 1.26e-18
Cw587 net_58_3_9_475 well_59_285_12 8.92e-17
Cw588 net_n2_4_34 well_n1_015_0_44 8.92e-17
Cw589 net_n2_6_155 well_n1_015_0_44 1.26e-18
Cw590 net_n2_7_815 well_n1_015_12 1.26e-18
Cw591 net_n2_9_475 well_n1_015_12 8.92e-17
Cw592 orc_n orc_p 1.12185e-15
Cw593 well_12_385_0_44 well_19_085_0_44 5.86e-18
Cw594 well_12_385_0_44 well_5_685_0_44 5.86e-18
Cw595 well_12_385_12 well_19_085_12 5.86e-18
Cw596 well_12_385_12 well_5_685_12 5.86e-18
Cw597 well_19_085_0_44 well_25_785_0_44 5.86e-18
Cw598 well_19_085_12 well_25_785_12 5.86e-18
Cw599 well_25_785_0_44 well_32_485_0_44 5.86e-18
Cw600 well_25_785_12 well_32_485_12 5.86e-18
Cw601 well_32_485_0_44 well_39_185_0_44 5.86e-18
Cw602 well_32_485_12 well_39_185_12 5.86e-18
Cw603 well_39_185_0_44 well_45_885_0_44 5.86e-18
Cw604 well_39_185_12 well_45_885_12 5.86e-18
Cw605 well_45_885_0_44 well_52_585_0_44 5.86e-18
Cw606 well_45_885_12 well_52_585_12 5.86e-18
Cw607 well_52_585_0_44 well_59_285_0_44 5.86e-18
Cw608 well_52_585_12 well_59_285_12 5.86e-18
Cw609 well_5_685_0_44 well_n1_015_0_44 5.86e-18
Cw610 well_5_685_12 well_n1_015_12 5.86e-18
Rfloat0 net_11_4_4_34 0 1e15
Rfloat1 net_11_4_6_155 0 1e15
Rfloat2 net_11_4_7_815 0 1e15
Rfloat3 net_11_4_9_475 0 1e15
Rfloat4 net_18_1_4_34 0 1e15
Rfloat5 net_18_1_6_155 0 1e15
Rfloat6 net_18_1_7_815 0 1e15
Rfloat7 net_18_1_9_475 0 1e15
Rfloat8 net_24_8_4_34 0 1e15
Rfloat9 net_24_8_6_155 0 1e15
Rfloat10 net_24_8_7_815 0 1e15
Rfloat11 net_24_8_9_475 0 1e15
Rfloat12 net_31_5_4_34 0 1e15
Rfloat13 net_31_5_6_155 0 1e15
Rfloat14 net_31_5_7_815 0 1e15
Rfloat15 net_31_5_9_475 0 1e15
Rfloat16 net_38_2_4_34 0 1e15
Rfloat17 net_38_2_6_155 0 1e15
Rfloat18 net_38_2_7_815 0 1e15
Rfloat19 net_38_2_9_475 0 1e15
Rfloat20 net_3_3_26_97 0 1e15
Rfloat21 net_44_9_4_34 0 1e15
Rfloat22 net_44_9_6_155 0 1e15
Rfloat23 net_44_9_7_815 0 1e15
Rfloat24 net_44_9_9_475 0 1e15
Rfloat25 net_4_7_4_34 0 1e15
Rfloat26 net_4_7_6_155 0 1e15
Rfloat27 net_4_7_7_815 0 1e15
Rfloat28 net_4_7_9_475 0 1e15
Rfloat29 net_51_26_97 0 1e15
Rfloat30 net_51_6_4_34 0 1e15
Rfloat31 net_51_6_6_155 0 1e15
Rfloat32 net_51_6_7_815 0 1e15
Rfloat33 net_51_6_9_475 0 1e15
Rfloat34 net_58_3_4_34 0 1e15
Rfloat35 net_58_3_6_155 0 1e15
Rfloat36 net_58_3_7_815 0 1e15
Rfloat37 net_58_3_9_475 0 1e15
Rfloat38 net_n2_4_34 0 1e15
Rfloat39 net_n2_6_155 0 1e15
Rfloat40 net_n2_7_815 0 1e15
Rfloat41 net_n2_9_475 0 1e15
.ends cascode_main
