* dm_comparator: the dual-mode comparator with auto-zero
.subckt dm_comparator VDDA VDDD VSS VTOP VREF VBN AZ CLK_CI SS_EN COMP
* input plate: VREF while auto-zeroing, V_top after (top plate on the gate side)
XSR P AZD VREF VSS sky130_fd_pr__nfet_01v8 w={dm_sr_w} l={dm_sw_l}
XSTN P AZDB VTOP VSS sky130_fd_pr__nfet_01v8 w={dm_stn_w} l={dm_sw_l}
XSTP P AZD VTOP VDDA sky130_fd_pr__pfet_01v8 w={dm_stp_w} l={dm_sw_l}
XCIN G P sky130_fd_pr__cap_mim_m3_1 w={dm_cin_w} l={dm_cin_l}
* stage 1, low gain for speed. The cascode keeps O1's swing off the gate, and PCL stops O1
* just below Y1 so that the cascode never leaves saturation: V_top sees no decision.
XP1 Y1 G VDDA VDDA sky130_fd_pr__pfet_01v8 w={dm_p1_w} l={dm_p1_l}
XPC O1 VPC Y1 VDDA sky130_fd_pr__pfet_01v8 w={dm_pc_w} l={dm_pc_l}
XN1 O1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w={dm_n1_w} l={dm_n_l}
XPCL VSS VPC O1 VDDA sky130_fd_pr__pfet_01v8 w={dm_pcl_w} l={dm_pcl_l}
XPLC O1 O1 VDDA VDDA sky130_fd_pr__pfet_01v8 w={dm_plc_w} l={dm_plc_l}
XSAZ O1 AZ G VSS sky130_fd_pr__nfet_01v8 w={dm_saz_w} l={dm_saz_l}
* cascode gate, a diode below VDDA
XPB VPC VPC VDDA VDDA sky130_fd_pr__pfet_01v8 w={dm_pb_w} l={dm_pb_l}
XNB VPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w={dm_nb_w} l={dm_nb_l}
* stage 2, AC-coupled and auto-zeroed too, so that it trips at stage 1's own zero: O2 high
* while V_top is above V_ref
XCC O1 G2 sky130_fd_pr__cap_mim_m3_1 w={dm_cc_w} l={dm_cc_w}
XP2 O2 G2 VDDA VDDA sky130_fd_pr__pfet_01v8 w={dm_p2_w} l={dm_p2_l}
XN2 O2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w={dm_n2_w} l={dm_n_l}
XSAZ2 O2 AZD G2 VSS sky130_fd_pr__nfet_01v8 w={dm_saz_w} l={dm_saz_l}
XSAZ2P O2 AZDB G2 VDDA sky130_fd_pr__pfet_01v8 w={dm_sazp_w} l={dm_saz_l}
* auto-zero clocks: the plate moves after the gate is released
XA1P AZB AZ VDDD VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
XA1N AZB AZ VSS VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
XA2P AZD AZB VDDD VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
XA2N AZD AZB VSS VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
XA3P AZDB AZD VDDD VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
XA3N AZDB AZD VSS VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
* D = V_top below V_ref
XDP D O2 VDDD VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
XDN D O2 VSS VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
* CLK_CI with its fall delayed by a pull-down starved from VBN: the decision waits a few ns
* into the reset phase, where V_top holds still
XK1P CK1 CLK_CI VDDD VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
XK1N CK1 CLK_CI VSS VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
XK2P CKD CK1 VDDD VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
XK2N CKD CK1 KS VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
XK3 KS VBN VSS VSS sky130_fd_pr__nfet_01v8 w={dm_nk_w} l={dm_n_l}
* latch enable EN = CKD or SS_EN: open through the CI phase and the static mode
XE1 E1 CKD VDDD VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
XE2 ENB SS_EN E1 VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
XE3 ENB CKD VSS VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
XE4 ENB SS_EN VSS VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
XE5 EN ENB VDDD VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
XE6 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
* latch: holds the decision through the reset phase
XT1N D EN X VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
XT1P D ENB X VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
XQ1P QB X VDDD VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
XQ1N QB X VSS VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
XQ2P COMP QB VDDD VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
XQ2N COMP QB VSS VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
XT2N COMP ENB X VSS sky130_fd_pr__nfet_01v8 w={dm_lgn_w} l={dm_lg_l}
XT2P COMP EN X VDDD sky130_fd_pr__pfet_01v8 w={dm_lgp_w} l={dm_lg_l}
.ends dm_comparator
