* ci_steps: sa_ci_cell alone, 34 CI steps from V_top = V_ref + 0.8 V to below V_ref

.param vref = 0.70
.param vlsbc = 0.2086
.param vxt = 0.3622
.param ibn = 2.843u
.param ibias = 0.2939u
.param cap_ct = 14
.param cap_cci = 2.7
* replicas of M_ci, N1 and M_cas in the bias generator (the sizes file's)
.param rep_ci_w = 0.43
.param rep_ci_l = 3.94
.param rep_n_w = 1
.param rep_n_l = 1.87
.param rep_cas_w = 1
.param rep_cas_l = 0.5

* supplies and global levels
VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VSS VSS 0 0
VL VLSBC 0 {vlsbc}
VXT VXT 0 {vxt}

* the column: C_T, C_ci and the cell. They come ahead of the bias generator, so that each
* mismatch sample draws the same column devices whatever the bank holds
XCT VTOP VSS sky130_fd_pr__cap_mim_m3_1 w={cap_ct} l={cap_ct}
XCCI VCI VSS sky130_fd_pr__cap_mim_m3_1 w={cap_cci} l={cap_cci}
XDUT VDDA VDDD VSS VTOP VCI TCI VCAS VBIAS VLSBC VBN CLK_CI sa_ci_cell

* bias generator: one per chip, on its own supply so that VDDA and VDDD carry the cell alone.
* One replica a line: without mismatch it gives the same bias as the banks of benches/ci_sigma.sp.
VSB VSUPB 0 {vdd}
* VBN: N1 sinks ibn, N2 twice that
IBN VSUPB VBNR {ibn}
XRN VBNR VBNR VSS VSS sky130_fd_pr__nfet_01v8 w={rep_n_w} l={rep_n_l}
EBN VBN 0 VBNR 0 1
* VBIAS: M_ci carries ibias when V_ci = V_lsbc
IBB VSUPB VBIASR {ibias}
XRB VBIASR VBIASR VLSBC VSS sky130_fd_pr__nfet_01v8 w={rep_ci_w} l={rep_ci_l}
EBB VBIAS 0 VBIASR 0 1
* VCAS: M_cas at ibias with its source on VXT, so that X sits near VXT at every corner
ICB VSUPB VCASR {ibias}
XRC VCASR VCASR VXT VSS sky130_fd_pr__nfet_01v8 w={rep_cas_w} l={rep_cas_l}
ECB VCAS 0 VCASR 0 1

* clock, input and sampling
VCLK CLK_CI 0 PULSE(0 {vdd} 15n 0.2n 0.2n 34.8n 50n)
VIN VIN 0 {vref + 0.8}
VSMP SMP 0 PWL(0 1 199.5n 1 199.6n 0)
SSH VIN VTOP SMP 0 swsh
.model swsh sw vt=0.5 vh=0.1 ron=100 roff=1e12

* The default charge tolerance (10 fC) is 25 mV on C_T: it, not the time step, set the error
* of a step. At 1e-17 C the step is within 3 uV of a run at 0.002 ns (runs/transient_tolerance.md).
.options reltol=1e-4 chgtol=1e-17

.control
set num_threads=1
tran 0.01n 1910n 0 0.1n
let lsb = 0.8 / 1024
let vhalf = v(vdda)[0] / 2
let steps = 34

* bias lines
meas tran vbias_level find v(vbias) at=100n
meas tran vbn_level find v(vbn) at=100n
meas tran vcas_level find v(vcas) at=100n
let vbias_mv = vbias_level * 1000
let vbn_mv = vbn_level * 1000
let vcas_mv = vcas_level * 1000
echo "vbias_mv = $&vbias_mv"
echo "vbn_mv = $&vbn_mv"
echo "vcas_mv = $&vcas_mv"

* V_top at the end of each cycle
let vtop_end = vector(steps + 1)
let k = 0
while k <= steps
  let t_end = 199.9n + 50n * k
  meas tran vtop_at find v(vtop) at=$&t_end
  let vtop_end[k] = vtop_at
  echo "vtop_$&k = $&vtop_at"
  let k = k + 1
end

* each step: size, reset time, charge time. The converter takes a step only while V_top is
* above V_ref, so the spread and the mean count those steps alone.
let vref_level = vtop_end[0] - 0.8
let step_max = -1e9
let step_min = 1e9
let step_sum = 0
let in_span = 0
let k = 1
while k <= steps
  let step = (vtop_end[k - 1] - vtop_end[k]) * 1000
  echo "each_step_mv = $&step"
  if vtop_end[k - 1] > vref_level
    let in_span = in_span + 1
    let step_sum = step_sum + step
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
  end
  let t_fall = 150n + 50n * k
  let t_rise = t_fall + 15n
  let t_before = t_rise - 0.1n
  meas tran vci_end find v(vci) at=$&t_before
  let vci_reset_mv = vci_end * 1000
  meas tran t_settled when v(vci)=0.8m fall=1 td=$&t_fall
  let reset_ns = (t_settled - t_fall) * 1e9
  let t_after = t_rise + 0.1n
  * CLK_CI's fall also takes TCI low: a step that T_asy has not ended by then is cut, and its
  * measure fails, which voids the run
  let t_cut = t_rise + 34.9n
  meas tran t_off when v(tci)=$&vhalf fall=1 td=$&t_after to=$&t_cut
  meas tran vci_off find v(vci) at=$&t_off
  let charge_ns = (t_off - t_after) * 1e9
  let step_ns = reset_ns + charge_ns
  let vci_off_mv = vci_off * 1000
  echo "treset_ns = $&reset_ns"
  echo "vci_reset_mv = $&vci_reset_mv"
  echo "tcharge_ns = $&charge_ns"
  echo "step_ns = $&step_ns"
  echo "tci_off_mv = $&vci_off_mv"
  let k = k + 1
end
let step_mean = step_sum / in_span
let spread = (step_max - step_min) / 1000 / lsb
echo "steps_in_span = $&in_span"
* the staircase must reach the bottom of the span, where the cascode's headroom ends
let below_ref_mv = (vref_level - vtop_end[steps]) * 1000
echo "below_ref_mv = $&below_ref_mv"
echo "step_mv = $&step_mean"
echo "spread_lsb = $&spread"

* supply currents over the counted cycles
meas tran ia_mean avg i(VDA) from=200n to=1900n
meas tran id_mean avg i(VDD) from=200n to=1900n
let ia_ua = -ia_mean * 1e6
let id_ua = -id_mean * 1e6
echo "ia_ua = $&ia_ua"
echo "id_ua = $&id_ua"
.endc
.end
