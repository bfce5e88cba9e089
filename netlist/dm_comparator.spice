* Generated file: do not edit. Written by sizer netlists (src/sizer/netlists.py)
* from templates/dm_comparator.spice, sizing/column_adc.sizes.toml.
* dm_comparator: the dual-mode comparator with auto-zero
.subckt dm_comparator VDDA VDDD VSS VTOP VREF VBN AZ CLK_CI SS_EN COMP
* input plate: VREF while auto-zeroing, V_top after (top plate on the gate side)
XSR P AZD VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSTN P AZDB VTOP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XSTP P AZD VTOP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15
XCIN G P sky130_fd_pr__cap_mim_m3_1 w=8 l=15
* stage 1, low gain for speed. The cascode keeps O1's swing off the gate, and PCL stops O1
* just below Y1 so that the cascode never leaves saturation: V_top sees no decision.
XP1 Y1 G VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XPC O1 VPC Y1 VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.5
XN1 O1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2.2
XPCL VSS VPC O1 VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5
XPLC O1 O1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.5
XSAZ O1 AZ G VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cascode gate, a diode below VDDA
XPB VPC VPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=5
XNB VPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.4
* stage 2, AC-coupled and auto-zeroed too, so that it trips at stage 1's own zero: O2 high
* while V_top is above V_ref
XCC O1 G2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XP2 O2 G2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XN2 O2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2.2
XSAZ2 O2 AZD G2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSAZ2P O2 AZDB G2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* auto-zero clocks: the plate moves after the gate is released
XA1P AZB AZ VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA1N AZB AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA2P AZD AZB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA2N AZD AZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA3P AZDB AZD VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA3N AZDB AZD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* D = V_top below V_ref
XDP D O2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XDN D O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* CLK_CI with its fall delayed by a pull-down starved from VBN: the decision waits a few ns
* into the reset phase, where V_top holds still
XK1P CK1 CLK_CI VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XK1N CK1 CLK_CI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK2P CKD CK1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XK2N CKD CK1 KS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK3 KS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.2
* latch enable EN = CKD or SS_EN: open through the CI phase and the static mode
XE1 E1 CKD VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XE2 ENB SS_EN E1 VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XE3 ENB CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XE4 ENB SS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XE5 EN ENB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XE6 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* latch: holds the decision through the reset phase
XT1N D EN X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P D ENB X VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XQ1P QB X VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XQ1N QB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQ2P COMP QB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XQ2N COMP QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2N COMP ENB X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2P COMP EN X VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends dm_comparator
