* staircase: five columns of the slice through the whole coarse phase, trim code 8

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
* the coarse step s, which sets the five inputs
.param s = 25m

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

* five columns, inputs V_ref + 0.8 V - (0.1, 0.3, 0.5, 0.7, 0.9) s, ahead of the bias generator
VIN1 VIN1 0 {vref + 0.8 - 0.1 * s}
XCOL1 VDDA VDDD VSS VIN1 VREF VLSBC VBIAS VCAS VCL VRAMP VBN SAMPLE AZ CLK_CI SS_EN COMP1 DONE1
+ VTOP1 VCI1 TCI1 column_adc
VIN2 VIN2 0 {vref + 0.8 - 0.3 * s}
XCOL2 VDDA VDDD VSS VIN2 VREF VLSBC VBIAS VCAS VCL VRAMP VBN SAMPLE AZ CLK_CI SS_EN COMP2 DONE2
+ VTOP2 VCI2 TCI2 column_adc
VIN3 VIN3 0 {vref + 0.8 - 0.5 * s}
XCOL3 VDDA VDDD VSS VIN3 VREF VLSBC VBIAS VCAS VCL VRAMP VBN SAMPLE AZ CLK_CI SS_EN COMP3 DONE3
+ VTOP3 VCI3 TCI3 column_adc
VIN4 VIN4 0 {vref + 0.8 - 0.7 * s}
XCOL4 VDDA VDDD VSS VIN4 VREF VLSBC VBIAS VCAS VCL VRAMP VBN SAMPLE AZ CLK_CI SS_EN COMP4 DONE4
+ VTOP4 VCI4 TCI4 column_adc
VIN5 VIN5 0 {vref + 0.8 - 0.9 * s}
XCOL5 VDDA VDDD VSS VIN5 VREF VLSBC VBIAS VCAS VCL VRAMP VBN SAMPLE AZ CLK_CI SS_EN COMP5 DONE5
+ VTOP5 VCI5 TCI5 column_adc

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

* clocks: four sample-phase cycles, the last one masked, then 32 counted cycles. SAMPLE falls
* 5 ns before the masked cycle ends, so that the switch's charge is on V_top at the first reading.
VCLK CLK_CI 0 PULSE(0 {vdd} 15n 0.2n 0.2n 34.8n 50n)
VAZ AZ 0 PWL(0 {vdd} 150.5n {vdd} 150.7n 0)
VSMP SAMPLE 0 PWL(0 {vdd} 195n {vdd} 195.2n 0)

* The default charge tolerance (10 fC) is 25 mV on C_T. 1e-16 C gives the figures of 1e-17 C
* within 0.01 mV and 0.01 ns at a quarter less CPU (runs/slice_transient.md)
.options reltol=1e-4 chgtol=1e-16

* only the nets that the control block reads: a run of five columns keeps 650 MB of waveforms
* otherwise
.save v(vdda) v(vtop1) v(done1) v(vtop2) v(done2) v(vtop3) v(done3) v(vtop4) v(done4) v(vtop5) v(done5)
.control
set num_threads=1
tran 0.01n 1805n 0 0.5n
let lsb = 0.8 / 1024
let vhalf = v(vdda)[0] / 2
let cycles = 32

* V_top at the end of each cycle; a step counts where DONE was still low in its CI phase
let pool_max = -1e9
let pool_min = 1e9
let fewest = cycles
foreach c 1 2 3 4 5
  let vtop_end = vector(cycles + 1)
  let k = 0
  while k <= cycles
    let t_end = 199.9n + 50n * k
    meas tran vtop_at find v(vtop$c) at=$&t_end
    let vtop_end[k] = vtop_at
    let k = k + 1
  end
  let taken = 0
  let col_max = -1e9
  let col_min = 1e9
  let k = 1
  while k <= cycles
    let t_ci = 216n + 50n * (k - 1)
    meas tran done_at find v(done$c) at=$&t_ci
    if done_at < vhalf
      let step = (vtop_end[k - 1] - vtop_end[k]) * 1000
      echo "each_step_mv = $&step"
      let taken = taken + 1
      if step > col_max
        let col_max = step
      end
      if step < col_min
        let col_min = step
      end
    end
    let k = k + 1
  end
  echo "steps_taken = $&taken"
  let col_spread = (col_max - col_min) / 1000 / lsb
  echo "column_spread_lsb = $&col_spread"
  if col_max > pool_max
    let pool_max = col_max
  end
  if col_min < pool_min
    let pool_min = col_min
  end
  if taken < fewest
    let fewest = taken
  end
end

* A column with fewer than 28 steps leaves the staircase short of the span: that is an error,
* raised by a measure that cannot succeed and is then used
if fewest < 28
  echo "staircase: a column took $&fewest steps, fewer than 28"
  meas tran too_few_steps find v(vtop1) at=-1n
  let void = too_few_steps * 1
else
  let spread = (pool_max - pool_min) / 1000 / lsb
  echo "step_spread_lsb = $&spread"
end
.endc
.end
