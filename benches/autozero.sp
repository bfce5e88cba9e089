* autozero: dm_comparator's residual offset in both modes and its dynamic-minus-static trip

.param vref = 0.70
.param ibn = 2.843u
* the step ends tc after CLK_CI rises: ci_charge_time's limit, 5 ns before the CI phase ends
.param tc = 30n
* the fine ramp on V_top: 25 mV for 32 codes of 12.5 ns
.param slope = 62500

* supplies and global levels
VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VSS VSS 0 0
VR VREF 0 {vref}

XDUT VDDA VDDD VSS VTOP VREF VBN AZ CLK_CI SS_EN COMP dm_comparator

* VBN from a replica of the CI comparator's N1 (1/1.87) made of ten series devices ten times as
* wide: the same current for each VBN, and a tenth of a column device's mismatch, because the
* shared bias carries none of the column's. The devices are repeated instances.
.subckt stack10 d g s b
XS0 d g n1 b sky130_fd_pr__nfet_01v8 w=10 l=1.87
XS1 n1 g n2 b sky130_fd_pr__nfet_01v8 w=10 l=1.87
XS2 n2 g n3 b sky130_fd_pr__nfet_01v8 w=10 l=1.87
XS3 n3 g n4 b sky130_fd_pr__nfet_01v8 w=10 l=1.87
XS4 n4 g n5 b sky130_fd_pr__nfet_01v8 w=10 l=1.87
XS5 n5 g n6 b sky130_fd_pr__nfet_01v8 w=10 l=1.87
XS6 n6 g n7 b sky130_fd_pr__nfet_01v8 w=10 l=1.87
XS7 n7 g n8 b sky130_fd_pr__nfet_01v8 w=10 l=1.87
XS8 n8 g n9 b sky130_fd_pr__nfet_01v8 w=10 l=1.87
XS9 n9 g s b sky130_fd_pr__nfet_01v8 w=10 l=1.87
.ends stack10
VSB VSUPB 0 {vdd}
IBN VSUPB VBNR {ibn}
XRN VBNR VBNR VSS VSS stack10
EBN VBN 0 VBNR 0 1

* The previous conversion leaves the plate on V_top, 50 mV above V_ref where the fine ramp ends,
* so the auto-zero starts 50 mV off its zero. A 40 ns auto-zero from the operating point and
* 60 ns with the plate on V_top make that state; the conversion starts at 100 ns.
VAZ AZ 0 PWL(0 {vdd} 40n {vdd} 40.2n 0 100n 0 100.2n {vdd} 250n {vdd} 250.2n 0)
* CLK_CI through the sample phase and three CI cycles, then held low, and SS_EN high
VCLK CLK_CI 0 PULSE(0 {vdd} 15n 0.2n 0.2n 34.8n 50n 9)
VSSEN SS_EN 0 PWL(0 0 480n 0 480.2n {vdd})

* V_top: the sampled level, three 25 mV steps down to V_ref + VX, the ramp's 16-code step
* down, then the ramp up through V_ref. VX sets where the last step lands: the bisection alters
* it, because a reset would draw a new mismatch set in the middle of a sample.
VT VTOP VTX PWL(0 {vref + 0.05} 100n {vref + 0.05} 100.1n {vref + 0.075} 320n {vref + 0.075}
+ {315n + tc} {vref + 0.05} 370n {vref + 0.05} {365n + tc} {vref + 0.025} 420n {vref + 0.025}
+ {415n + tc} {vref} 500n {vref} 510n {vref - 0.0125}
+ 520n {vref - 0.0125} 1320n {vref - 0.0125 + slope * 800n})
VX VTX 0 -5m

.options reltol=1e-4 chgtol=1e-17

.control
set num_threads=1

* static mode: the trip as V_top rises on the ramp
tran 0.01n 1320n 0 0.5n
let vhalf = v(vdda)[0] / 2
meas tran t_static when v(comp)=$&vhalf fall=1 td=520n
meas tran v_static find v(vtop) at=$&t_static
let static_mv = (v_static - v(vref)[0]) * 1000
echo "static_offset_mv = $&static_mv"
set static_mv = "$&static_mv"
meas tran ia_mean avg i(VDA) from=300n to=1300n
let ia_ua = -ia_mean * 1e6
echo "ia_ua = $&ia_ua"

* dynamic mode: bisection of the last step's level between a no and a yes at the cycle's end.
* Each run's vectors live in its own plot, so the bounds are kept as variables.
set low = -0.02
set high = 0.01
repeat 8
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter VX dc = $middle
  tran 0.01n 465n 0 0.5n
  let vhalf = v(vdda)[0] / 2
  meas tran comp_held find v(comp) at=460n
  if comp_held > vhalf
    set low = $middle
  else
    set high = $middle
  end
end
* a bound that never moved leaves the trip outside the bracket: the missing measure voids the run
if $low = -0.02
  meas tran trip_below_bracket find v(comp) at=1
  let dummy = trip_below_bracket
end
if $high = 0.01
  meas tran trip_above_bracket find v(comp) at=1
  let dummy = trip_above_bracket
end
let dynamic_mv = ($low + $high) / 2 * 1000
echo "dynamic_offset_mv = $&dynamic_mv"
let difference_mv = dynamic_mv - $static_mv
echo "trip_difference_mv = $&difference_mv"
.endc
.end
