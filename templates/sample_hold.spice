* sample_hold: the sampling switch onto V_top and its drivers
.subckt sample_hold VDDA VDDD VSS VIN VTOP SAMPLE
* drivers from VDDD: SB = !SAMPLE, S = SAMPLE buffered, so that both gates switch together
XD1P SB SAMPLE VDDD VDDD sky130_fd_pr__pfet_01v8 w={sh_lgp_w} l={sh_lg_l}
XD1N SB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w={sh_lgn_w} l={sh_lg_l}
XD2P S SB VDDD VDDD sky130_fd_pr__pfet_01v8 w={sh_lgp_w} l={sh_lg_l}
XD2N S SB VSS VSS sky130_fd_pr__nfet_01v8 w={sh_lgn_w} l={sh_lg_l}
* the switch, a transmission gate: the NMOS carries the bottom of the span, the PMOS the top
XSN VIN S VTOP VSS sky130_fd_pr__nfet_01v8 w={sh_n_w} l={sh_l}
XSP VIN SB VTOP VDDA sky130_fd_pr__pfet_01v8 w={sh_p_w} l={sh_l}
* half-size dummies on V_top, clocked the other way: they take up the channel charge that the
* switch leaves on V_top when SAMPLE falls
XDN VTOP SB VTOP VSS sky130_fd_pr__nfet_01v8 w={sh_dn_w} l={sh_l}
XDP VTOP S VTOP VDDA sky130_fd_pr__pfet_01v8 w={sh_dp_w} l={sh_l}
.ends sample_hold
