* Generated file: do not edit. Written by sizer netlists (src/sizer/netlists.py)
* from templates/sa_ci_cell.spice, sizing/column_adc.sizes.toml.
* sa_ci_cell: the self-adaptive charge-injection cell
.subckt sa_ci_cell VDDA VDDD VSS VTOP VCI TCI VCAS VBIAS VLSBC VBN CLK_CI
* charge path
XMCAS VTOP VCAS X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XSW1 X TCI Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMCI Y VBIAS VCI VSS sky130_fd_pr__nfet_01v8 w=0.43 l=3.94
XSW2 VCI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* CI comparator input network and C_az (top plate first)
XSL AZL CLKB VLSBC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSC AZL CLKD VCI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCAZ AZR AZL sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* stage 1, auto-zeroed by SAZ while CLK_CI is low
XP1 O1 AZR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XN1 O1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.87
XSAZ O1 CLKB AZR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 2
XP2 TASY O1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XN2 TASY VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.01 l=2
* clock inverters: CLKB = !CLK_CI, CLKD = CLK_CI delayed
XI1P CLKB CLK_CI VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XI1N CLKB CLK_CI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2P CLKD CLKB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XI2N CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* G1 = NOR(TASY, F)
XA1 A1 TASY VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA2 G1 F A1 VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA3 G1 TASY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA4 G1 F VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* F = NOR(CLKB, G1)
XB1 B1 CLKB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB2 F G1 B1 VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB3 F CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB4 F G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* TCI = NOR(CLKB, F)
XC1 C1 CLKB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XC2 TCI F C1 VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XC3 TCI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC4 TCI F VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sa_ci_cell
