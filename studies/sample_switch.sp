* sample_switch: sample_hold's on-resistance over the input span and V_top's settling after a CI draw
VDD VDD 0 {vdd}
VSAMPLE SAMPLE 0 {vdd}
VIN VIN 0 0.7

* Each case has its own copy of the cell on the one ideal VIN, so that one DC sweep and one
* transient cover them all without disturbing each other.

* on-resistance, V_top forced 1 mV below VIN
EFORCE FORCE 0 VIN 0 1
VSENSE FORCE VTOP_DC 1m
XDC VDD VDD 0 VIN VTOP_DC SAMPLE sample_hold

* draw in the last real cycle
XEARLY VDD VDD 0 VIN VTOP_EARLY SAMPLE sample_hold
XCEARLY VTOP_EARLY 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
IEARLY VTOP_EARLY 0 PULSE(0 0.5u 125n 0.1n 0.1n 19.9n 1)

* draw in the masked cycle
XLATE VDD VDD 0 VIN VTOP_LATE SAMPLE sample_hold
XCLATE VTOP_LATE 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
ILATE VTOP_LATE 0 PULSE(0 0.5u 165n 0.1n 0.1n 19.9n 1)

* no draw
XIDLE VDD VDD 0 VIN VTOP_IDLE SAMPLE sample_hold
XCIDLE VTOP_IDLE 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* C_T alone
VCAP CAP 0 0 AC 1
XCREF CAP 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Tolerances are tight because the masked errors of interest are tens of microvolts or less.
.options reltol=1e-6 abstol=1e-16 vntol=1e-10

.control
set num_threads=1

ac lin 1 1meg 1meg
let c_top = abs(imag(i(vcap))) / (2 * pi * 1meg) * 1e15
echo "c_top_ff = $&c_top"

dc VIN 0.70 1.50 0.05
let r_ohm = -1m / i(vsense)
let vin_v = v(vin)
let r_max = vecmax(r_ohm)
let k = 0
while k < length(r_ohm)
  let r_here = r_ohm[k]
  let vin_here = vin_v[k]
  echo "vin_v = $&vin_here"
  echo "r_ohm = $&r_here"
  if r_here = r_max
    let worst_vin = vin_here
  end
  let k = k + 1
end
echo "worst_vin_v = $&worst_vin"

alter vin dc = $&worst_vin
tran 0.02n 200n 0 0.05n
let err_masked = v(vin) - v(vtop_early)
let err_unmasked = v(vin) - v(vtop_late)
let err_idle = v(vin) - v(vtop_idle)
meas tran masked_v find err_masked at=199.5n
meas tran unmasked_v find err_unmasked at=199.5n
meas tran idle_v find err_idle at=199.5n
let masked_mv = masked_v * 1000
let unmasked_mv = unmasked_v * 1000
let idle_mv = idle_v * 1000
echo "masked_mv = $&masked_mv"
echo "unmasked_mv = $&unmasked_mv"
echo "idle_mv = $&idle_mv"
.endc
.end
