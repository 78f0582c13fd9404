* doherty_pa: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt doherty_pa RFIN_P RFIN_N RFOUT_P RFOUT_N VCC VDD_BIAS IREF VSS
XCINP RFIN_P J_P cap_cmim w=36.46u l=36.46u m=1
XCINN RFIN_N J_N cap_cmim w=36.46u l=36.46u m=1
XCMBP M_P BM_P cap_cmim w=5.85u l=5.85u m=1
XLMBP BM_P VBBM VSS inductor2 w=9.5u s=2.1u d=78.87u nr_r=1
XCMBN M_N BM_N cap_cmim w=5.85u l=5.85u m=1
XLMBN BM_N VBBM VSS inductor2 w=9.5u s=2.1u d=78.87u nr_r=1
XMAIN BM_P BM_N OM_P OM_N VCC IREF_MAIN VBBM VSS cascode_main
XHYBJM J_P J_N M_P M_N VSS doherty_pa_through
XHYBMA M_P M_N A_P A_N VSS doherty_pa_branch
XHYBIA ISO_P ISO_N A_P A_N VSS doherty_pa_through
XHYBJI J_P J_N ISO_P ISO_N VSS doherty_pa_branch
XRISOP ISO_P VSS VSS rppd w=4u l=0.52u m=1 b=0
XRISON ISO_N VSS VSS rppd w=4u l=0.52u m=1 b=0
XCABP A_P BA_P cap_cmim w=5.08u l=5.08u m=1
XLABP BA_P VBBA VSS inductor2 w=8.5u s=2.1u d=98.49u nr_r=1
XCABN A_N BA_N cap_cmim w=5.08u l=5.08u m=1
XLABN BA_N VBBA VSS inductor2 w=8.5u s=2.1u d=98.49u nr_r=1
XAUX BA_P BA_N C_P C_N VCC IREF_AUX VBBA VSS cascode_aux
XCVBBM VBBM VSS cap_cmim w=25.77u l=25.77u m=1
XCVBBA VBBA VSS cap_cmim w=25.77u l=25.77u m=1
XT1 OM_P OM_N C_P C_N VSS doherty_pa_t1
XT2 C_P C_N T_P T_N VSS doherty_pa_t2
XLFEEDP C_P VCC VSS inductor2 w=7u s=2.1u d=198.03u nr_r=1
XCFCP C_P VSS cap_cmim w=3.24u l=3.24u m=1
XCOUTP T_P RFOUT_P cap_cmim w=36.46u l=36.46u m=1
XLFEEDN C_N VCC VSS inductor2 w=7u s=2.1u d=198.03u nr_r=1
XCFCN C_N VSS cap_cmim w=3.24u l=3.24u m=1
XCOUTN T_N RFOUT_N cap_cmim w=36.46u l=36.46u m=1
XCVCC0 VCC VSS cap_cmim w=36.46u l=36.46u m=1
XCVCC1 VCC VSS cap_cmim w=36.46u l=36.46u m=1
XCVCC2 VCC VSS cap_cmim w=36.46u l=36.46u m=1
XCVCC3 VCC VSS cap_cmim w=36.46u l=36.46u m=1
XMNREF IREF IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XMNM NS_M IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XMNMC PG_M VDD_BIAS NS_M VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XMPMD PG_M PG_M VCC VCC sg13_hv_pmos w=20u l=1u ng=1 m=1
XMPM IREF_MAIN PG_M VCC VCC sg13_hv_pmos w=100u l=1u ng=1 m=1
XCPGM PG_M VCC cap_cmim w=25.77u l=25.77u m=1
XMNA NS_A IREF VSS VSS sg13_lv_nmos w=6u l=1u ng=1 m=1
XMNAC PG_A VDD_BIAS NS_A VSS sg13_lv_nmos w=6u l=1u ng=1 m=1
XMPAD PG_A PG_A VCC VCC sg13_hv_pmos w=12u l=1u ng=1 m=1
XMPA IREF_AUX PG_A VCC VCC sg13_hv_pmos w=60u l=1u ng=1 m=1
XCPGA PG_A VCC cap_cmim w=25.77u l=25.77u m=1
.ends doherty_pa
* cascode_main: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt cascode_main IN_P IN_N OUT_P OUT_N VCC IREF VBB VSS
XCEQB0 CE_N BIB0 EMB0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB0 EMB0 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB0 IN_N BIB0 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA0 CE_P BIA0 EMA0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA0 EMA0 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA0 IN_P BIA0 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB1 CE_N BIB1 EMB1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB1 EMB1 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB1 IN_N BIB1 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA1 CE_P BIA1 EMA1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA1 EMA1 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA1 IN_P BIA1 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB2 CE_N BIB2 EMB2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB2 EMB2 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB2 IN_N BIB2 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA2 CE_P BIA2 EMA2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA2 EMA2 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA2 IN_P BIA2 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB3 CE_N BIB3 EMB3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB3 EMB3 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB3 IN_N BIB3 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA3 CE_P BIA3 EMA3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA3 EMA3 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA3 IN_P BIA3 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB4 CE_N BIB4 EMB4 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB4 EMB4 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB4 IN_N BIB4 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA4 CE_P BIA4 EMA4 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA4 EMA4 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA4 IN_P BIA4 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB5 CE_N BIB5 EMB5 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB5 EMB5 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB5 IN_N BIB5 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA5 CE_P BIA5 EMA5 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA5 EMA5 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA5 IN_P BIA5 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB6 CE_N BIB6 EMB6 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB6 EMB6 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB6 IN_N BIB6 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA6 CE_P BIA6 EMA6 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA6 EMA6 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA6 IN_P BIA6 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA7 CE_P BIA7 EMA7 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA7 EMA7 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA7 IN_P BIA7 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB7 CE_N BIB7 EMB7 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB7 EMB7 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB7 IN_N BIB7 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA8 CE_P BIA8 EMA8 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA8 EMA8 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA8 IN_P BIA8 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB8 CE_N BIB8 EMB8 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB8 EMB8 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB8 IN_N BIB8 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA9 CE_P BIA9 EMA9 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA9 EMA9 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA9 IN_P BIA9 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB9 CE_N BIB9 EMB9 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB9 EMB9 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB9 IN_N BIB9 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA10 CE_P BIA10 EMA10 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA10 EMA10 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA10 IN_P BIA10 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB10 CE_N BIB10 EMB10 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB10 EMB10 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB10 IN_N BIB10 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA11 CE_P BIA11 EMA11 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA11 EMA11 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA11 IN_P BIA11 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB11 CE_N BIB11 EMB11 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB11 EMB11 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB11 IN_N BIB11 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA12 CE_P BIA12 EMA12 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA12 EMA12 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA12 IN_P BIA12 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB12 CE_N BIB12 EMB12 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB12 EMB12 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB12 IN_N BIB12 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA13 CE_P BIA13 EMA13 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA13 EMA13 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA13 IN_P BIA13 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB13 CE_N BIB13 EMB13 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB13 EMB13 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB13 IN_N BIB13 VSS rppd w=4u l=0.655u m=1 b=0
XQCBP0 OUT_P VCB CE_P VSS npn13G2 Nx=7 le=0.9u we=0.07u
XQCBP1 OUT_P VCB CE_P VSS npn13G2 Nx=7 le=0.9u we=0.07u
XQCBN0 OUT_N VCB CE_N VSS npn13G2 Nx=7 le=0.9u we=0.07u
XQCBN1 OUT_N VCB CE_N VSS npn13G2 Nx=7 le=0.9u we=0.07u
XCBYPL VCB VSS cap_cmim w=27.3u l=23.4u m=1
XCBYPR VCB VSS cap_cmim w=27.3u l=23.4u m=1
XCNEUP CE_P IN_N cap_cmim w=2.72u l=2.72u m=1
XCNEUN CE_N IN_P cap_cmim w=2.72u l=2.72u m=1
XROUTP OUT_P ORC_P VSS rppd w=6u l=7.97u m=1 b=0
XCOUTP ORC_P VSS cap_cmim w=21.6u l=21.6u m=1
XROUTN OUT_N ORC_N VSS rppd w=6u l=7.97u m=1 b=0
XCOUTN ORC_N VSS cap_cmim w=21.6u l=21.6u m=1
XBIASQREF BIAS_CREF BIAS_BREF BIAS_EREF VSS npn13G2 Nx=1 le=0.9u we=0.07u
XBIASRREFE BIAS_EREF VSS VSS rppd w=4u l=0.5u m=1 b=0
XBIASRREFB BIAS_VF BIAS_BREF VSS rppd w=4u l=0.655u m=1 b=0
XBIASQREFC IREF VCB BIAS_CREF VSS npn13G2 Nx=1 le=0.9u we=0.07u
XBIASQFD VCC VCC BIAS_CF VSS npn13G2 Nx=2 le=0.9u we=0.07u
XBIASQF BIAS_CF IREF BIAS_VF VSS npn13G2 Nx=2 le=0.9u we=0.07u
XBIASRPULL BIAS_VF VSS VSS rppd w=0.5u l=10u m=1 b=0
XBIASCREF IREF VSS cap_cmim w=10u l=10u m=1
XBIASCF BIAS_VF VSS cap_cmim w=30u l=30u m=1
XBIASRF BIAS_VF VBB VSS rppd w=4u l=1.27u m=1 b=0
XBIASRB2FEED VCC BIAS_B2 VSS rppd w=2u l=9.84u m=1 b=0
XBIASQB2D BIAS_B2 BIAS_B2 BIAS_B2L VSS npn13G2 Nx=1 le=0.9u we=0.07u
XBIASQB2 BIAS_B2L BIAS_B2M VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XBIASRB2TOP BIAS_B2L BIAS_B2M VSS rppd w=0.5u l=3.625u m=1 b=0
XBIASRB2BOT BIAS_B2M VSS VSS rppd w=0.5u l=19.19u m=1 b=0
XBIASCB2 BIAS_B2 VSS cap_cmim w=10u l=10u m=1
XBIASRB2 BIAS_B2 VCB VSS rppd w=4u l=1.27u m=1 b=0
.ends cascode_main
* cascode_aux: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt cascode_aux IN_P IN_N OUT_P OUT_N VCC IREF VBB VSS
XCEQB0 CE_N BIB0 EMB0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB0 EMB0 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB0 IN_N BIB0 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA0 CE_P BIA0 EMA0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA0 EMA0 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA0 IN_P BIA0 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB1 CE_N BIB1 EMB1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB1 EMB1 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB1 IN_N BIB1 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA1 CE_P BIA1 EMA1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA1 EMA1 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA1 IN_P BIA1 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB2 CE_N BIB2 EMB2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB2 EMB2 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB2 IN_N BIB2 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA2 CE_P BIA2 EMA2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA2 EMA2 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA2 IN_P BIA2 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB3 CE_N BIB3 EMB3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB3 EMB3 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB3 IN_N BIB3 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA3 CE_P BIA3 EMA3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA3 EMA3 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA3 IN_P BIA3 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB4 CE_N BIB4 EMB4 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB4 EMB4 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB4 IN_N BIB4 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA4 CE_P BIA4 EMA4 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA4 EMA4 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA4 IN_P BIA4 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA5 CE_P BIA5 EMA5 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA5 EMA5 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA5 IN_P BIA5 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB5 CE_N BIB5 EMB5 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB5 EMB5 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB5 IN_N BIB5 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA6 CE_P BIA6 EMA6 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA6 EMA6 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA6 IN_P BIA6 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB6 CE_N BIB6 EMB6 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB6 EMB6 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB6 IN_N BIB6 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA7 CE_P BIA7 EMA7 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA7 EMA7 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA7 IN_P BIA7 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB7 CE_N BIB7 EMB7 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB7 EMB7 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB7 IN_N BIB7 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA8 CE_P BIA8 EMA8 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA8 EMA8 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA8 IN_P BIA8 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB8 CE_N BIB8 EMB8 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB8 EMB8 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB8 IN_N BIB8 VSS rppd w=4u l=0.655u m=1 b=0
XCEQA9 CE_P BIA9 EMA9 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERA9 EMA9 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBA9 IN_P BIA9 VSS rppd w=4u l=0.655u m=1 b=0
XCEQB9 CE_N BIB9 EMB9 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XCERB9 EMB9 VSS VSS rppd w=4u l=0.5u m=1 b=0
XCERBB9 IN_N BIB9 VSS rppd w=4u l=0.655u m=1 b=0
XQCBP0 OUT_P VCB CE_P VSS npn13G2 Nx=5 le=0.9u we=0.07u
XQCBP1 OUT_P VCB CE_P VSS npn13G2 Nx=5 le=0.9u we=0.07u
XQCBN0 OUT_N VCB CE_N VSS npn13G2 Nx=5 le=0.9u we=0.07u
XQCBN1 OUT_N VCB CE_N VSS npn13G2 Nx=5 le=0.9u we=0.07u
XCBYPL VCB VSS cap_cmim w=27.3u l=23.4u m=1
XCBYPR VCB VSS cap_cmim w=27.3u l=23.4u m=1
XCNEUP CE_P IN_N cap_cmim w=2.3u l=2.3u m=1
XCNEUN CE_N IN_P cap_cmim w=2.3u l=2.3u m=1
XROUTP OUT_P ORC_P VSS rppd w=6u l=11.27u m=1 b=0
XCOUTP ORC_P VSS cap_cmim w=18.25u l=18.25u m=1
XROUTN OUT_N ORC_N VSS rppd w=6u l=11.27u m=1 b=0
XCOUTN ORC_N VSS cap_cmim w=18.25u l=18.25u m=1
XBIASQREF BIAS_CREF BIAS_BREF BIAS_EREF VSS npn13G2 Nx=1 le=0.9u we=0.07u
XBIASRREFE BIAS_EREF VSS VSS rppd w=4u l=0.5u m=1 b=0
XBIASRREFB BIAS_JOFF BIAS_BREF VSS rppd w=4u l=0.655u m=1 b=0
XBIASQREFC IREF IREF BIAS_CREF VSS npn13G2 Nx=1 le=0.9u we=0.07u
XBIASROFF BIAS_VF BIAS_JOFF VSS rhigh w=0.5u l=3.27u m=1 b=0
XBIASRUP VCC BIAS_JOFF VSS rhigh w=0.5u l=25.6u m=1 b=0
XBIASCOFF BIAS_VF BIAS_JOFF cap_cmim w=10u l=10u m=1
XBIASQFD VCC VCC BIAS_CFD VSS npn13G2 Nx=2 le=0.9u we=0.07u
XBIASRFC BIAS_CFD BIAS_CF VSS rppd w=0.5u l=1.675u m=1 b=0
XBIASQF BIAS_CF IREF BIAS_VF VSS npn13G2 Nx=2 le=0.9u we=0.07u
XBIASRPULL BIAS_VF VSS VSS rppd w=0.5u l=4.925u m=1 b=0
XBIASCREF IREF VSS cap_cmim w=10u l=10u m=1
XBIASCF BIAS_VF VSS cap_cmim w=30u l=30u m=1
XBIASRF BIAS_VF VBB VSS rppd w=4u l=1.27u m=1 b=0
XBIASRB2FEED VCC BIAS_B2 VSS rppd w=2u l=9.84u m=1 b=0
XBIASQB2D BIAS_B2 BIAS_B2 BIAS_B2L VSS npn13G2 Nx=1 le=0.9u we=0.07u
XBIASQB2 BIAS_B2L BIAS_B2M VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XBIASRB2TOP BIAS_B2L BIAS_B2M VSS rppd w=0.5u l=1.7u m=1 b=0
XBIASRB2BOT BIAS_B2M VSS VSS rppd w=0.5u l=19.19u m=1 b=0
XBIASCB2 BIAS_B2 VSS cap_cmim w=10u l=10u m=1
XBIASRB2 BIAS_B2 VCB VSS rppd w=4u l=2.81u m=1 b=0
.ends cascode_aux
* doherty_pa_t1: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt doherty_pa_t1 A_P A_N B_P B_N VSS
XCAP A_P VSS cap_cmim w=5.72u l=5.72u m=1
XLP A_P B_P VSS inductor2 w=14u s=2.1u d=115.62u nr_r=1
XCBP B_P VSS cap_cmim w=6.17u l=6.17u m=1
XCAN A_N VSS cap_cmim w=5.72u l=5.72u m=1
XLN A_N B_N VSS inductor2 w=14u s=2.1u d=115.62u nr_r=1
XCBN B_N VSS cap_cmim w=6.17u l=6.17u m=1
.ends doherty_pa_t1
* doherty_pa_t2: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt doherty_pa_t2 A_P A_N B_P B_N VSS
XCAP A_P VSS cap_cmim w=9.43u l=9.43u m=1
XLP A_P B_P VSS inductor2 w=16u s=2.1u d=86.83u nr_r=1
XCBP B_P VSS cap_cmim w=9.43u l=9.43u m=1
XCAN A_N VSS cap_cmim w=9.43u l=9.43u m=1
XLN A_N B_N VSS inductor2 w=16u s=2.1u d=86.83u nr_r=1
XCBN B_N VSS cap_cmim w=9.43u l=9.43u m=1
.ends doherty_pa_t2
* doherty_pa_through: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt doherty_pa_through A_P A_N B_P B_N VSS
XCAP A_P VSS cap_cmim w=9.43u l=9.43u m=1
XLP A_P B_P VSS inductor2 w=16u s=2.1u d=86.83u nr_r=1
XCBP B_P VSS cap_cmim w=9.43u l=9.43u m=1
XCAN A_N VSS cap_cmim w=9.43u l=9.43u m=1
XLN A_N B_N VSS inductor2 w=16u s=2.1u d=86.83u nr_r=1
XCBN B_N VSS cap_cmim w=9.43u l=9.43u m=1
.ends doherty_pa_through
* doherty_pa_branch: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt doherty_pa_branch A_P A_N B_P B_N VSS
XCAP A_P VSS cap_cmim w=7.47u l=7.47u m=1
XLP A_P B_P VSS inductor2 w=14u s=2.1u d=115.5u nr_r=1
XCBP B_P VSS cap_cmim w=7.47u l=7.47u m=1
XCAN A_N VSS cap_cmim w=7.47u l=7.47u m=1
XLN A_N B_N VSS inductor2 w=14u s=2.1u d=115.5u nr_r=1
XCBN B_N VSS cap_cmim w=7.47u l=7.47u m=1
.ends doherty_pa_branch
