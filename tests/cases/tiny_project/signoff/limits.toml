# A two-corner project for the optimiser's process tests: an inverter driving a load.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_85C_1v62"
process = "ss"
vdd = 1.62
temp = 85
