* ci_steps: sa_ci_cell alone, 8 CI steps from V_top = V_ref + 0.8 V.
* C_T and C_ci are cap_mim_m3_1 in the bench; the global signals are ideal bench sources.
* signoff (and sizer's runner) supply the models, .temp, .param vdd and the cell sa_ci_cell.
*
* Timing (architecture 1.3, one CLK_CI cycle = 15 ns reset with CLK_CI low, then 35 ns CI):
* CLK_CI runs from t = 0, also through the 200 ns sample phase (four cycles), so that the
* cascode node and the CI comparator's auto-zero start every counted step from the same state.
* The sample switch opens at 199.5 ns; cycle k of the coarse phase ends at 200 + 50 k ns.
* VTOP is sampled 0.1 ns before the end of each cycle; step k = VTOP(k-1) - VTOP(k).
* Step time (as row 2 defines it): V_ci reset time (from CLK_CI fall until V_ci is within
* 0.8 mV of its value at the end of the reset phase) plus CLK_CI rise to TCI fall (at vdd/2).
*
* Prints: vtop_k (V), step_mv (one per step), spread_lsb, tci_off_mv (V_ci when TCI falls),
* treset_ns, tcharge_ns and step_ns (one per step), ia_ua and id_ua (mean VDDA and VDDD current of
* the cell over the 8 counted cycles).

.param vref = 0.6
.param vlsbc = 0.205
.param vcas = 1.2
.param ibn = 2u
.param ibias = 0.3u
.param cap_ct = 14
.param cap_cci = 4.2

VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VSS VSS 0 0
VL VLSBC 0 {vlsbc}
VC VCAS 0 {vcas}
* bias generator of the global lines (not part of the slice): a current into a replica,
* buffered. VBN mirrors 2 uA into stage 1 (N1) and 4 uA into stage 2 (N2); VBIAS sets
* M_ci's current to ibias when V_ci = V_lsbc. The bias generator has its own supply VSUPB,
* so that the VDDA and VDDD currents are the cell's alone.
VSB VSUPB 0 {vdd}
IBN VSUPB VBNR {ibn}
XRN VBNR VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
EBN VBN 0 VBNR 0 1
IBB VSUPB VBIASR {ibias}
XRB VBIASR VBIASR VLSBC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
EBB VBIAS 0 VBIASR 0 1

VCLK CLK_CI 0 PULSE(0 {vdd} 15n 0.2n 0.2n 34.8n 50n)
VIN VIN 0 {vref + 0.8}
VSMP SMP 0 PWL(0 1 199.5n 1 199.6n 0)
SSH VIN VTOP SMP 0 swsh
.model swsh sw vt=0.5 vh=0.1 ron=100 roff=1e12

XCT VTOP VSS sky130_fd_pr__cap_mim_m3_1 w={cap_ct} l={cap_ct}
XCCI VCI VSS sky130_fd_pr__cap_mim_m3_1 w={cap_cci} l={cap_cci}
XDUT VDDA VDDD VSS VTOP VCI TCI VCAS VBIAS VLSBC VBN CLK_CI sa_ci_cell

.control
set num_threads=1
tran 0.01n 600n
let lsb = 0.8 / 1024
let vhalf = v(vdda)[0] / 2
let nst = 8
let vt = vector(nst + 1)
let k = 0
while k <= nst
  let tk = 199.9n + 50n * k
  meas tran vtk find v(vtop) at=$&tk
  let vt[k] = vtk
  echo "vtop_$&k = $&vtk"
  let k = k + 1
end
let smax = -1e9
let smin = 1e9
let k = 1
while k <= nst
  let s = (vt[k - 1] - vt[k]) * 1000
  echo "step_mv = $&s"
  if s > smax
    let smax = s
  end
  if s < smin
    let smin = s
  end
  let tf = 150n + 50n * k
  let tr = tf + 15n
  let tre = tr - 0.1n
  meas tran vend find v(vci) at=$&tre
  let lev = vend + 0.8m
  meas tran tset when v(vci)=$&lev fall=1 td=$&tf
  let tres = (tset - tf) * 1e9
  let trm = tr + 0.1n
  meas tran toff when v(tci)=$&vhalf fall=1 td=$&trm
  meas tran voff find v(vci) at=$&toff
  let tch = (toff - trm) * 1e9
  let stime = tres + tch
  let voffmv = voff * 1000
  echo "treset_ns = $&tres"
  echo "tcharge_ns = $&tch"
  echo "step_ns = $&stime"
  echo "tci_off_mv = $&voffmv"
  let k = k + 1
end
let spread = (smax - smin) / 1000 / lsb
echo "spread_lsb = $&spread"
meas tran iavga avg i(VDA) from=200n to=600n
meas tran iavgd avg i(VDD) from=200n to=600n
let ia = -iavga * 1e6
let id = -iavgd * 1e6
echo "ia_ua = $&ia"
echo "id_ua = $&id"
.endc
.end
