* tiny_inverter: one inverter
.subckt tiny_inverter A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={p_w} l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={n_w} l=0.15
.ends tiny_inverter
