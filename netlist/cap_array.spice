* Generated file: do not edit. Written by sizer netlists (src/sizer/netlists.py)
* from templates/cap_array.spice, sizing/column_adc.sizes.toml.
* cap_array: C_ci and C_R units in one common-centroid column, their dummies, and C_L
* Three columns of 15 unit places: the middle one's places 1 to 13 hold BBBABABABABBB (top down),
* so A (C_ci) and B (C_R) both centre on place 7, and the other 32 places are dummies on VSS.
.subckt cap_array VSS VTOP VCI VRAMP VCL
* C_ci: four A units, VCI over VSS
XA0 VCI VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XA1 VCI VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XA2 VCI VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XA3 VCI VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* C_R: nine B units, VTOP over VRAMP
XB0 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XB1 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XB2 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XB3 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XB4 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XB5 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XB6 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XB7 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XB8 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* dummies: the 32 other places of the three columns, both plates on VSS
XD0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD26 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD28 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD29 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD30 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XD31 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* C_L, VTOP over VCL, over the devices of the slice
XCL VTOP VCL sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
.ends cap_array
