* Generated file: do not edit. Written by sizer netlists (src/sizer/netlists.py)
* from templates/sample_hold.spice, sizing/column_adc.sizes.toml.
* sample_hold: the sampling switch onto V_top and its drivers
.subckt sample_hold VDDA VDDD VSS VIN VTOP SAMPLE
* drivers from VDDD: SB = !SAMPLE, S = SAMPLE buffered, so that both gates switch together
XD1P SB SAMPLE VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XD1N SB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XD2P S SB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XD2N S SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* the switch, a transmission gate: the NMOS carries the bottom of the span, the PMOS the top
XSN VIN S VTOP VSS sky130_fd_pr__nfet_01v8 w=7.36 l=0.15
XSP VIN SB VTOP VDDA sky130_fd_pr__pfet_01v8 w=13.46 l=0.15
* half-size dummies on V_top, clocked the other way: they take up the channel charge that the
* switch leaves on V_top when SAMPLE falls
XDN VTOP SB VTOP VSS sky130_fd_pr__nfet_01v8 w=3.68 l=0.15
XDP VTOP S VTOP VDDA sky130_fd_pr__pfet_01v8 w=6.73 l=0.15
.ends sample_hold
