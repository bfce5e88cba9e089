* kickback: V_top's move from one dynamic decision of dm_comparator and from its static flip

.param vref = 0.70
.param ibn = 2.843u
.param cap_ct = 14
* charge of one CI step, taken from C_T by a 10 ns current pulse: about 25 mV
.param ici = 1.025u
* the ramp on C_R's bottom plate: one fine code a 12.5 ns step
.param cap_cr = 4.3
.param ramp_code = 8.8m

* supplies and global levels
VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VSS VSS 0 0
VR VREF 0 {vref}

* V_top: C_T, C_R and the comparator
XCT VTOP VSS sky130_fd_pr__cap_mim_m3_1 w={cap_ct} l={cap_ct}
XCR VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w={cap_cr} l={cap_cr}
XDUT VDDA VDDD VSS VTOP VREF VBN AZ CLK_CI SS_EN COMP dm_comparator

* VBN from one replica of the CI comparator's N1
VSB VSUPB 0 {vdd}
IBN VSUPB VBNR {ibn}
XRN VBNR VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.87
EBN VBN 0 VBNR 0 1

* sample V_ref + 104 mV, auto-zero inside the sample phase, then five CI steps, each taking one
* step's charge; V_top crosses V_ref in cycle 5. CLK_CI stops after cycle 12, and SS_EN rises.
VAZ AZ 0 PWL(0 {vdd} 150n {vdd} 150.2n 0)
VIN VIN 0 {vref + 0.104}
VSMP SMP 0 PWL(0 1 199.5n 1 199.6n 0)
SSH VIN VTOP SMP 0 swsh
.model swsh sw vt=0.5 vh=0.1 ron=100 roff=1e12
VCLK CLK_CI 0 PULSE(0 {vdd} 15n 0.2n 0.2n 34.8n 50n 12)
ICI VTOP 0 PULSE(0 {ici} 220n 0.1n 0.1n 10n 50n 5)
VSSEN SS_EN 0 PWL(0 0 620n 0 620.2n {vdd})
* the ramp: 16 codes down at 650 ns, then one code up every 12.5 ns from 700 ns
VRAMP VRAMP 0 PWL(0 0 650n 0 650.2n {-16 * ramp_code} 700n {-16 * ramp_code}
+ 1500n {48 * ramp_code})

.options reltol=1e-4 chgtol=1e-17

.control
set num_threads=1
tran 0.01n 1500n 0 0.5n
let vhalf = v(vdda)[0] / 2

* dynamic: the step of the deciding cycle against the two steps before it, extrapolated
let vtop_end = vector(9)
let k = 0
while k <= 8
  let t_end = 199.9n + 50n * k
  meas tran vtop_at find v(vtop) at=$&t_end
  let vtop_end[k] = vtop_at
  let k = k + 1
end
* the deciding cycle is the first to end below V_ref; its decision must be a yes
let deciding = 0
let k = 8
while k >= 1
  if vtop_end[k] < v(vref)[0]
    let deciding = k
  end
  let k = k - 1
end
let t_held = 200n + 50n * deciding + 10n
meas tran comp_held find v(comp) at=$&t_held
if comp_held < vhalf
  meas tran no_decision find v(comp) at=1
  let dummy = no_decision
end
echo "deciding_cycle = $&deciding"
let before = vtop_end[deciding - 2] - vtop_end[deciding - 1]
let during = vtop_end[deciding - 1] - vtop_end[deciding]
let before2 = vtop_end[deciding - 3] - vtop_end[deciding - 2]
let kick_dynamic = (during - (2 * before - before2)) * 1e6
echo "kick_dynamic_uv = $&kick_dynamic"

* static: V_top's rise over the codes round the flip against the codes before it
meas tran t_flip when v(comp)=$&vhalf fall=1 td=700n
let flip_code = floor((t_flip - 700n) / 12.5n)
echo "flip_code = $&flip_code"
let t_a = 700n + 12.5n * (flip_code - 8) - 0.1n
let t_b = 700n + 12.5n * (flip_code - 2) - 0.1n
let t_c = 700n + 12.5n * (flip_code + 4) - 0.1n
meas tran v_a find v(vtop) at=$&t_a
meas tran v_b find v(vtop) at=$&t_b
meas tran v_c find v(vtop) at=$&t_c
let code_step = (v_b - v_a) / 6
let kick_static = (v_c - v_b - 6 * code_step) * 1e6
let code_step_uv = code_step * 1e6
echo "code_step_uv = $&code_step_uv"
echo "kick_static_uv = $&kick_static"
.endc
.end
