* vtop_load: 33 equal charge steps from V_ref + 0.8 V on C_T with dm_comparator on V_top

.param vref = 0.70
.param ibn = 2.843u
.param cap_ct = 14
* one step's charge, taken by a 10 ns current pulse in each CI phase: about 25 mV on C_T
.param ici = 1.025u

* supplies and global levels
VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VSS VSS 0 0
VR VREF 0 {vref}
VSB VSUPB 0 {vdd}
IBN VSUPB VBNR {ibn}
XRN VBNR VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.87
EBN VBN 0 VBNR 0 1

* V_top: C_T and the comparator; an ideal current pulse stands in for the CI cell, so that every
* step takes the same charge and only V_top's own load makes the steps differ
XCT VTOP VSS sky130_fd_pr__cap_mim_m3_1 w={cap_ct} l={cap_ct}
XDUT VDDA VDDD VSS VTOP VREF VBN AZ CLK_CI SS_EN COMP dm_comparator
VCLK CLK_CI 0 PULSE(0 {vdd} 15n 0.2n 0.2n 34.8n 50n)
VAZ AZ 0 PWL(0 {vdd} 150n {vdd} 150.2n 0)
VSSEN SS_EN 0 0
VIN VIN 0 {vref + 0.8}
VSMP SMP 0 PWL(0 1 199.5n 1 199.6n 0)
SSH VIN VTOP SMP 0 swsh
.model swsh sw vt=0.5 vh=0.1 ron=100 roff=1e12
ICI VTOP 0 PULSE(0 {ici} 220n 0.1n 0.1n 10n 50n)

.options reltol=1e-4 chgtol=1e-17

.control
set num_threads=1
tran 0.01n 1900n 0 0.5n
let lsb = 0.8 / 1024
let smax = 0
let smin = 1
let k = 0
meas tran v_before find v(vtop) at=199.9n
while k < 33
  let t = 249.9n + 50n * k
  meas tran v_after find v(vtop) at=$&t
  let step = v_before - v_after
  * the converter takes a step only while V_top is above V_ref
  if v_before > v(vref)[0]
    if step > smax
      let smax = step
    end
    if step < smin
      let smin = step
    end
  end
  let v_before = v_after
  let k = k + 1
end
let span_spread_lsb = (smax - smin) / lsb
let step_max_mv = smax * 1000
let step_min_mv = smin * 1000
echo "span_spread_lsb = $&span_spread_lsb"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
.endc
.end
