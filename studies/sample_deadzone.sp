* sample_deadzone: the plan's 1/0.15 um transmission gate charging C_T from 0.6 V to 0.9 V in 200 ns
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
* no resistance once V_top has settled (slope under 1 V/s): printed as -1
let r_kohm = -1
if slope > 1
  let r_kohm = (0.9 - v200) / (400.445f * slope) / 1000
end
echo "err_mv = $&err_mv"
echo "err_lsb = $&err_lsb"
echo "r_kohm = $&r_kohm"
.endc
.end
