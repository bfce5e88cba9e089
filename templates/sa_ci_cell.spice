* sa_ci_cell: the self-adaptive charge-injection cell
.subckt sa_ci_cell VDDA VDDD VSS VTOP VCI TCI VCAS VBIAS VLSBC VBN CLK_CI
* charge path
XMCAS VTOP VCAS X VSS sky130_fd_pr__nfet_01v8 w={mcas_w} l={mcas_l}
XSW1 X TCI Y VSS sky130_fd_pr__nfet_01v8 w={sw1_w} l={sw1_l}
XMCI Y VBIAS VCI VSS sky130_fd_pr__nfet_01v8 w={mci_w} l={mci_l}
XSW2 VCI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w={sw2_w} l={sw2_l}
* CI comparator input network and C_az (top plate first)
XSL AZL CLKB VLSBC VSS sky130_fd_pr__nfet_01v8 w={sl_w} l={sl_l}
XSC AZL CLKD VCI VSS sky130_fd_pr__nfet_01v8 w={sc_w} l={sc_l}
XCAZ AZR AZL sky130_fd_pr__cap_mim_m3_1 w={caz_w} l={caz_l}
* stage 1, auto-zeroed by SAZ while CLK_CI is low
XP1 O1 AZR VDDA VDDA sky130_fd_pr__pfet_01v8 w={p1_w} l={p1_l}
XN1 O1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w={n1_w} l={n1_l}
XSAZ O1 CLKB AZR VSS sky130_fd_pr__nfet_01v8 w={saz_w} l={saz_l}
* stage 2
XP2 TASY O1 VDDA VDDA sky130_fd_pr__pfet_01v8 w={p2_w} l={p2_l}
XN2 TASY VBN VSS VSS sky130_fd_pr__nfet_01v8 w={n2_w} l={n2_l}
* clock inverters: CLKB = !CLK_CI, CLKD = CLK_CI delayed
XI1P CLKB CLK_CI VDDD VDDD sky130_fd_pr__pfet_01v8 w={lgp_w} l={lg_l}
XI1N CLKB CLK_CI VSS VSS sky130_fd_pr__nfet_01v8 w={lgn_w} l={lg_l}
XI2P CLKD CLKB VDDD VDDD sky130_fd_pr__pfet_01v8 w={lgp_w} l={lg_l}
XI2N CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w={lgn_w} l={lg_l}
* G1 = NOR(TASY, F)
XA1 A1 TASY VDDD VDDD sky130_fd_pr__pfet_01v8 w={lgp_w} l={lg_l}
XA2 G1 F A1 VDDD sky130_fd_pr__pfet_01v8 w={lgp_w} l={lg_l}
XA3 G1 TASY VSS VSS sky130_fd_pr__nfet_01v8 w={lgn_w} l={lg_l}
XA4 G1 F VSS VSS sky130_fd_pr__nfet_01v8 w={lgn_w} l={lg_l}
* F = NOR(CLKB, G1)
XB1 B1 CLKB VDDD VDDD sky130_fd_pr__pfet_01v8 w={lgp_w} l={lg_l}
XB2 F G1 B1 VDDD sky130_fd_pr__pfet_01v8 w={lgp_w} l={lg_l}
XB3 F CLKB VSS VSS sky130_fd_pr__nfet_01v8 w={lgn_w} l={lg_l}
XB4 F G1 VSS VSS sky130_fd_pr__nfet_01v8 w={lgn_w} l={lg_l}
* TCI = NOR(CLKB, F)
XC1 C1 CLKB VDDD VDDD sky130_fd_pr__pfet_01v8 w={lgp_w} l={lg_l}
XC2 TCI F C1 VDDD sky130_fd_pr__pfet_01v8 w={lgp_w} l={lg_l}
XC3 TCI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w={lgn_w} l={lg_l}
XC4 TCI F VSS VSS sky130_fd_pr__nfet_01v8 w={lgn_w} l={lg_l}
.ends sa_ci_cell
