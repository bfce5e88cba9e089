* Issue 6, case 2: the plan's sampling switch in its mid-range dead zone (one block, one corner).
* A transmission gate of nfet_01v8 and pfet_01v8, W/L = 1/0.15 each (architecture 1.4), charges
* C_T = 400 fF (cap_mim_m3_1 14 x 14 um) from V_top = 0.6 V (left by the last conversion) toward
* VIN = 0.9 V during the 200 ns sample phase. Prints the error left at the end of the phase.
* Run by scripts/issue6_cases.py with the models, .temp and .param vdd of the corner.
* Second check at one point: the gate's resistance implied by the last nanosecond,
* r_kohm = (0.9 V - V_top) / (C_T * dV_top/dt), is compared with the plan's figure for these
* devices at 0.9 V (2.5 MOhm in parallel with 0.2 MOhm: 185 kOhm at ss, 0 C, 1.62 V).
VDD VDD 0 {vdd}
VIN VIN 0 0.9
XN VIN VDD VTOP 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP VIN 0 VTOP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCT VTOP 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ic v(vtop)=0.6
.control
set num_threads=1
tran 0.1n 200n uic
meas tran v200 find v(vtop) at=200n
let err_mv = (0.9 - v200) * 1000
let err_lsb = err_mv / (800 / 1024)
meas tran v199 find v(vtop) at=199n
let slope = (v200 - v199) / 1n
* where V_top has settled (slope under 1 V/s) the resistance is not defined: printed as -1
let r_kohm = -1
if slope > 1
  let r_kohm = (0.9 - v200) / (400.445f * slope) / 1000
end
echo "err_mv = $&err_mv"
echo "err_lsb = $&err_lsb"
echo "r_kohm = $&r_kohm"
.endc
.end
