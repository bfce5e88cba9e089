* Generated file: do not edit. Written by sizer netlists (src/sizer/netlists.py)
* from templates/column_adc.spice, sizing/column_adc.sizes.toml.
* column_adc: the column slice
.subckt column_adc VDDA VDDD VSS VIN VREF VLSBC VBIAS VCAS VCL VRAMP VBN SAMPLE AZ CLK_CI SS_EN COMP DONE VTOP VCI TCI
XSH VDDA VDDD VSS VIN VTOP SAMPLE sample_hold
XCA VSS VTOP VCI VRAMP VCL cap_array
XCI VDDA VDDD VSS VTOP VCI TCI VCASC VBIAS VLSBC VBN CLKG sa_ci_cell
XDM VDDA VDDD VSS VTOP VREF VBN AZ CLK_CI SS_EN COMP dm_comparator
* Coarse-done latch. DONE is set in a reset phase (CLK_CI low) while the dual-mode comparator
* holds a yes from the cycle that just ended, or when SS_EN rises (the end of cycle 32); SAMPLE
* clears it. S1 = NOR(COMPB, CLK_CI, SAMPLE); DONEB = NOR(S1, SS_EN, DONE); DONE = NOR(SAMPLE, DONEB)
XC1P COMPB COMP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XC1N COMPB COMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS1A SA1 COMPB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XS1B SA2 CLK_CI SA1 VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XS1C S1 SAMPLE SA2 VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XS1D S1 COMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS1E S1 CLK_CI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS1F S1 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQ1A QA1 S1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XQ1B QA2 SS_EN QA1 VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XQ1C DONEB DONE QA2 VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XQ1D DONEB S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQ1E DONEB SS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQ1F DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQ2A QB1 SAMPLE VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XQ2B DONE DONEB QB1 VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XQ2C DONE SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQ2D DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* CI mask (design review R14): the last cycle of the sample phase, from AZ's fall to SAMPLE's,
* takes no CI step, so V_top settles on VIN through a whole cycle. MASKB = NAND(SAMPLE, AZB)
XM1P AZB AZ VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XM1N AZB AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2A MASKB SAMPLE VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XM2B MASKB AZB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XM2C MASKB SAMPLE MA1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2D MA1 AZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* CI clock gate: OFF = NAND(MASKB, DONEB) goes through a latch that is open while CLK_CI is low,
* so the gate changes in a reset phase only and never cuts a CI phase. CLKG = CLK_CI and !OFF.
XG1A OFF MASKB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XG1B OFF DONEB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XG1C OFF MASKB GA1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1D GA1 DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK1P CKB CLK_CI VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XK1N CKB CLK_CI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL1N OFF CKB LX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL1P OFF CLK_CI LX VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XL2P ON LX VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XL2N ON LX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL3P LF ON VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XL3N LF ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL4N LF CLK_CI LX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL4P LF CKB LX VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1A CGB CLK_CI VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1B CGB ON VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1C CGB CLK_CI NA1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1D NA1 ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2P CLKG CGB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN2N CLKG CGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Cascode hold (design review R18): after DONE, M_cas's gate leaves VCAS for VSS, so that no
* charge leaves C_T through M_cas while V_top waits for the fine crossing
XH1N VCAS DONEB VCASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1P VCAS DONE VCASC VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XH2 VCASC DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends column_adc
