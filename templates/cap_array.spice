* cap_array: C_ci and C_R units in one common-centroid column, their dummies, and C_L
* Three columns of 15 unit places: the middle one's places 1 to 13 hold BBBABABABABBB (top down),
* so A (C_ci) and B (C_R) both centre on place 7, and the other 32 places are dummies on VSS.
.subckt cap_array VSS VTOP VCI VRAMP VCL
* C_ci: four A units, VCI over VSS
XA0 VCI VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XA1 VCI VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XA2 VCI VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XA3 VCI VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
* C_R: nine B units, VTOP over VRAMP
XB0 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XB1 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XB2 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XB3 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XB4 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XB5 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XB6 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XB7 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XB8 VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
* dummies: the 32 other places of the three columns, both plates on VSS
XD0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD26 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD28 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD29 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD30 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
XD31 VSS VSS sky130_fd_pr__cap_mim_m3_1 w={ca_u} l={ca_u}
* C_L, VTOP over VCL, over the devices of the slice
XCL VTOP VCL sky130_fd_pr__cap_mim_m3_1 w={ca_l_w} l={ca_l_l}
.ends cap_array
