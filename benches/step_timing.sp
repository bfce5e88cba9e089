* step_timing: one column of the slice, 8 CI steps from the top of the span

.param vref = 0.70
.param vlsbc = 0.2086
.param vxt = 0.3622
.param ibn = 2.843u
.param ibias = 0.2939u
.param vcl = 0.9
.param vr0 = 0.6
* replicas of M_ci, N1 and M_cas in the bias generator (the sizes file's)
.param rep_ci_w = 0.43
.param rep_ci_l = 3.94
.param rep_n_w = 1
.param rep_n_l = 1.87
.param rep_cas_w = 1
.param rep_cas_l = 0.5
* the clock: period, and CLK_CI cycles in the sample phase (the last one masked)
.param period = 50n
.param nsmp = 4

* supplies and global levels
VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VSS VSS 0 0
VR VREF 0 {vref}
VL VLSBC 0 {vlsbc}
VXT VXT 0 {vxt}
VCL VCL 0 {vcl}
VRA VRAMP 0 {vr0}
VSE SS_EN 0 0

* the column ahead of the bias generator, so that each mismatch sample draws the same column
* devices whatever the banks hold
XCOL VDDA VDDD VSS VIN VREF VLSBC VBIAS VCAS VCL VRAMP VBN SAMPLE AZ CLK_CI SS_EN COMP DONE VTOP
+ VCI TCI column_adc

* bias generator: one per chip, on its own supply, so that VDDA and VDDD carry the column alone.
* Each line comes from one replica of the cell's device at the cell's current with mult=100. The
* kit's models divide the mismatch term by sqrt(w l mult) and leave the size and the current
* alone, so the line has the level of a single replica and the mismatch of a bank of 100, a tenth
* of one column device's (runs/slice_bias_replicas.md).
VSB VSUPB 0 {vdd}
* VBN: N1 sinks ibn
IBN VSUPB VBNR {ibn}
XRN VBNR VBNR VSS VSS sky130_fd_pr__nfet_01v8 w={rep_n_w} l={rep_n_l} mult=100
EBN VBN 0 VBNR 0 1
* VBIAS: M_ci carries ibias when V_ci = V_lsbc
IBB VSUPB VBIASR {ibias}
XRB VBIASR VBIASR VLSBC VSS sky130_fd_pr__nfet_01v8 w={rep_ci_w} l={rep_ci_l} mult=100
EBB VBIAS 0 VBIASR 0 1
* VCAS: M_cas at ibias with its source on VXT
ICB VSUPB VCASR {ibias}
XRC VCASR VCASR VXT VSS sky130_fd_pr__nfet_01v8 w={rep_cas_w} l={rep_cas_l} mult=100
ECB VCAS 0 VCASR 0 1

* clocks: CLK_CI runs from t = 0; AZ falls at the start of the last sample cycle (its CI phase
* is masked) and SAMPLE 5 ns before its end, so the first counted cycle starts at nsmp * period
* with the switch's charge already on V_top
VCLK CLK_CI 0 PULSE(0 {vdd} 15n 0.2n 0.2n {period - 15.2n} {period})
VAZ AZ 0 PWL(0 {vdd} {(nsmp - 1) * period + 0.5n} {vdd} {(nsmp - 1) * period + 0.7n} 0)
VSMP SAMPLE 0 PWL(0 {vdd} {nsmp * period - 5n} {vdd} {nsmp * period - 4.8n} 0)
VIN VIN 0 {vref + 0.8}

* The default charge tolerance (10 fC) is 25 mV on C_T. 1e-16 C gives the figures of 1e-17 C
* within 0.01 mV and 0.01 ns at a quarter less CPU (runs/slice_transient.md)
.options reltol=1e-4 chgtol=1e-16

* only the nets that the control block reads
.save v(vdda) v(vtop) v(vci) v(tci) v(vbias) v(vbn) v(vcas)
.control
set num_threads=1
let steps = 8

* run 1: the planned phases. V_top at the end of each counted cycle; the mean of 8 steps.
tran 0.01n 610n 0 0.5n
meas tran vbias_level find v(vbias) at=100n
meas tran vbn_level find v(vbn) at=100n
meas tran vcas_level find v(vcas) at=100n
let vbias_mv = vbias_level * 1000
let vbn_mv = vbn_level * 1000
let vcas_mv = vcas_level * 1000
echo "vbias_mv = $&vbias_mv"
echo "vbn_mv = $&vbn_mv"
echo "vcas_mv = $&vcas_mv"
* each run's vectors live in its own plot, so the threshold is kept as a variable
let vh = v(vdda)[0] / 2
set vhalf = "$&vh"
let vtop_end = vector(steps + 1)
let k = 0
while k <= steps
  let t_end = 199.9n + 50n * k
  meas tran vtop_at find v(vtop) at=$&t_end
  let vtop_end[k] = vtop_at
  let k = k + 1
end
let k = 1
while k <= steps
  let t_rise = 165n + 50n * k
  let t_after = t_rise + 0.1n
  let t_cut = t_rise + 34.9n
  meas tran t_off when v(tci)=$vhalf fall=1 td=$&t_after to=$&t_cut
  let charge_ns = (t_off - t_after) * 1e9
  echo "tcharge_planned_ns = $&charge_ns"
  let k = k + 1
end
let step_mean = (vtop_end[0] - vtop_end[steps]) / steps * 1000
echo "step_mv = $&step_mean"
* the last sample-phase cycle is masked: TCI stays low through its CI phase
meas tran masked_tci max v(tci) from=165.5n to=199.5n
echo "masked_tci_v = $&masked_tci"

* run 2: a 100 ns CI phase. Step k (2 to 8): its reset, CLK_CI's fall to V_ci within 0.8 mV of
* VSS, plus its charge, CLK_CI's rise to TCI's fall. Step 1 follows the masked cycle, which
* left SW2 on, so it has a charge time only.
alterparam period = 115n
alterparam nsmp = 2
reset
tran 0.01n 1155n 0 0.5n
let k = 1
while k <= steps
  let t_fall = 115n * (k + 1)
  let t_rise = t_fall + 15n
  let t_before = t_rise - 0.1n
  meas tran vci_end find v(vci) at=$&t_before
  let vci_reset_mv = vci_end * 1000
  echo "vci_reset_mv = $&vci_reset_mv"
  let t_after = t_rise + 0.1n
  let t_cut = t_rise + 99.9n
  meas tran t_off when v(tci)=$vhalf fall=1 td=$&t_after to=$&t_cut
  let charge_ns = (t_off - t_after) * 1e9
  echo "tcharge_ns = $&charge_ns"
  if k > 1
    meas tran t_settled when v(vci)=0.8m fall=1 td=$&t_fall
    let reset_ns = (t_settled - t_fall) * 1e9
    let step_ns = reset_ns + charge_ns
    echo "treset_ns = $&reset_ns"
    echo "step_ns = $&step_ns"
  end
  let k = k + 1
end
.endc
.end
