* supply: one whole conversion of a column at the top of the span, and V_top's hold after DONE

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
* the fine ramp: one code of VRAMP moves V_top by about 1/32 of the coarse step
.param ramp_lsb = 7.9m

* supplies and global levels; the second column has its own supplies
VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VDA2 VDDA2 0 {vdd}
VDD2 VDDD2 0 {vdd}
VSS VSS 0 0
VR VREF 0 {vref}
VL VLSBC 0 {vlsbc}
VXT VXT 0 {vxt}
VCL VCL 0 {vcl}

* the measured column at the top of the span (32 steps), and one that trips after its first step
VIN VIN 0 {vref + 0.8}
XCOL VDDA VDDD VSS VIN VREF VLSBC VBIAS VCAS VCL VRAMP VBN SAMPLE AZ CLK_CI SS_EN COMP DONE VTOP
+ VCI TCI column_adc
VIN1 VIN1 0 {vref + 0.012}
XONE VDDA2 VDDD2 VSS VIN1 VREF VLSBC VBIAS VCAS VCL VRAMP VBN SAMPLE AZ CLK_CI SS_EN COMP1 DONE1
+ VTOP1 VCI1 TCI1 column_adc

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

* timing plan: sample 195 ns (the last of its four CLK_CI cycles masked), 32 CI cycles, the fine
* phase from 1810 ns (at 1815 ns the ramp steps down 16 codes, then rises 64 codes at 12.5 ns
* from 1820 ns), guard
VCLK CLK_CI 0 PULSE(0 {vdd} 15n 0.2n 0.2n 34.8n 50n 36)
VAZ AZ 0 PWL(0 {vdd} 150.5n {vdd} 150.7n 0)
VSMP SAMPLE 0 PWL(0 {vdd} 195n {vdd} 195.2n 0)
VSE SS_EN 0 PWL(0 0 1810n 0 1810.2n {vdd} 2620n {vdd} 2620.2n 0)
VRA VRAMP 0 PWL(0 {vr0} 1815n {vr0} 1816n {vr0 - 16 * ramp_lsb} 1820n {vr0 - 16 * ramp_lsb}
+ 2620n {vr0 + 48 * ramp_lsb} 2700n {vr0 + 48 * ramp_lsb})

* The default charge tolerance (10 fC) is 25 mV on C_T. 1e-16 C gives the figures of 1e-17 C
* within 0.01 mV and 0.01 ns at a quarter less CPU (runs/slice_transient.md)
.options reltol=1e-4 chgtol=1e-16

* only the nets and currents that the control block reads
.save v(vdda) v(vtop) v(vtop1) v(done) v(done1) v(vramp) i(vda) i(vdd)
.control
set num_threads=1
tran 0.01n 2700n 0 0.5n
let lsb = 0.8 / 1024
let vhalf = v(vdda)[0] / 2

* mean currents over the whole conversion
meas tran ia_mean avg i(VDA) from=0 to=2700n
meas tran id_mean avg i(VDD) from=0 to=2700n
let ia_ua = -ia_mean * 1e6
let id_ua = -id_mean * 1e6
echo "ia_ua = $&ia_ua"
echo "id_ua = $&id_ua"

* V_top's hold: its move from 3 ns after DONE to the end of the ramp, less the ramp's share
* (C_R over V_top's node, read on the step down). The step comes 5 ns after SS_EN, so that
* it misses DONE's kick on a column that never trips.
meas tran t_done_32 when v(done)=$&vhalf rise=1
meas tran t_done_1 when v(done1)=$&vhalf rise=1
let n32 = 0
let n1 = 0
let k = 1
while k <= 32
  let t_ci = 216n + 50n * (k - 1)
  if t_ci < t_done_32
    let n32 = n32 + 1
  end
  if t_ci < t_done_1
    let n1 = n1 + 1
  end
  let k = k + 1
end
echo "steps_top = $&n32"
echo "steps_one = $&n1"
meas tran ramp_before find v(vramp) at=1813n
meas tran ramp_after find v(vramp) at=1819n
meas tran ramp_end find v(vramp) at=2615n
foreach c 32 1
  if $c = 32
    set node = vtop
    let t_start = t_done_32 + 3n
  else
    set node = vtop1
    let t_start = t_done_1 + 3n
  end
  meas tran top_before find v($node) at=1813n
  meas tran top_after find v($node) at=1819n
  meas tran top_start find v($node) at=$&t_start
  meas tran ramp_start find v(vramp) at=$&t_start
  meas tran top_end find v($node) at=2615n
  let share = (top_after - top_before) / (ramp_after - ramp_before)
  let hold = (top_end - top_start - share * (ramp_end - ramp_start)) * 1000
  echo "ramp_share_$c = $&share"
  echo "hold_mv = $&hold"
  if $c = 32
    let hold_32 = hold
  else
    let hold_1 = hold
  end
end
let hold_difference = (hold_1 - hold_32) / 1000 / lsb
echo "hold_difference_lsb = $&hold_difference"
.endc
.end
