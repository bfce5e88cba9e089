* small: the schematic of small.spice, written by hand for the annotation tests
.param wn=0.42
.param wp=0.84
.subckt small VDD VSS IN OUT
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP mid IN OUT VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XC mid VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends small
