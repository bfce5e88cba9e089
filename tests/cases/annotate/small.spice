* a small extracted cell: two devices, a MIM and wiring, written by hand for the annotation tests
.subckt small VDD VSS IN OUT
Cw0 IN VSS 1.5e-16
Cw1 OUT VSS 2.25e-16
Cw2 IN OUT 5e-17
Cw3 mid VSS 1e-17
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 OUT IN mid VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.336 ps=2.48
+ w=0.84 l=0.15
X2 mid VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends small
