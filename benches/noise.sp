* noise: input-referred noise of dm_comparator in static mode and of the CI comparator in its CI phase

.param vref = 0.70
.param ibn = 2.843u
.param vlsbc = 0.2086

* supplies and global levels
VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VSS VSS 0 0
VR VREF 0 {vref}
VL VLSBC 0 {vlsbc}
VSB VSUPB 0 {vdd}
IBN VSUPB VBNR {ibn}
XRN VBNR VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.87
EBN VBN 0 VBNR 0 1
* the bias line's decoupling in the generator, one for the chip
CBN VBNR 0 10p

* the dual-mode comparator at V_ref, static mode
VT VTOP 0 DC {vref} AC 1
XDM VDDA VDDD VSS VTOP VREF VBN AZ VSS SS_EN COMP dm_comparator
VAZ AZ 0 {vdd}
VSSEN SS_EN 0 {vdd}

* the CI comparator: V_ci at V_lsbc, the charge path parked
VCI VCI 0 DC {vlsbc} AC 0
VTOPC VTOPC 0 1.0
VCAS VCAS 0 1.0
VBIAS VBIAS 0 0
XCI VDDA VDDD VSS VTOPC VCI TCI VCAS VBIAS VLSBC VBN CLK_CI sa_ci_cell
VCLK CLK_CI 0 0

* After auto-zero each comparator's gate floats. The analysis needs an operating point, so a
* resistor holds each gate at its auto-zero level. With the input capacitor its corner lies a
* hundred times below the band (640 Hz and 25 kHz), and it adds under 1 % of kT/C there. gmin is
* lowered so that the switches' leakage cannot move the gate: a stage gain of 50 would turn a
* millivolt there into 50 mV on its output. The resistors wait at 1e15 until the sources
* are set, so that they cannot pull the auto-zero level.
VGDM GDM 0 0
RGDM xdm.g GDM 1e15
VGCI GCI 0 0
RGCI xci.azr GCI 1e15
.options gmin=1e-15

.control
set num_threads=1
* Each comparator holds its auto-zero for at most one conversion (2.7 us) or one CI cycle (50 ns),
* and noise below 1/(2 pi T) is the same at auto-zero and at the decision, so the band starts there.
set f_dm = 59e3
set f_ci = 3.2e6
set f_top = 10e9

* auto-zero: each gate sits on its stage's output
op
let supply = v(vdda)
set supply = "$&supply"
let g_dm = v(xdm.g)
let g_ci = v(xci.azr)
alter VGDM dc = $&g_dm
alter VGCI dc = $&g_ci
alter RGDM 1e9
alter RGCI 1e8

* The charge that each gate holds when its own switch opens is C_in times the gate-to-plate
* voltage: its noise, divided by nothing, is the auto-zero's noise on the input
noise v(xdm.g, xdm.p) vt dec 20 $f_dm $f_top
let dm_az_total = onoise_total
set dm_az = "$&dm_az_total"
setplot const
noise v(xci.azr, xci.azl) vt dec 20 $f_ci $f_top
let ci_az_total = onoise_total
set ci_az = "$&ci_az_total"
setplot const

* compare phase: auto-zero off, the inputs on V_top and V_ci
alter VAZ dc = 0
alter VCLK dc = $supply
op
ac dec 10 1e3 $f_top
meas ac dm_gain find vm(xdm.o1) at=100e3
set dm_gain = "$&dm_gain"
noise v(xdm.o1) vt dec 20 $f_dm $f_top
let dm_static_total = onoise_total
set dm_static = "$&dm_static_total"
setplot const

alter VT ac = 0
alter VCI ac = 1
ac dec 10 1e3 $f_top
meas ac ci_gain find vm(xci.o1) at=1e6
set ci_gain = "$&ci_gain"
noise v(xci.o1) vci dec 20 $f_ci $f_top
let ci_static_total = onoise_total
set ci_static = "$&ci_static_total"
setplot const

* input-referred: the compare phase's output noise in the band through the first stage's gain,
* taken where it is flat (above the hold's corner, below the stage's pole)
let dm_az_uv = $dm_az * 1e6
let dm_static_uv = $dm_static / $dm_gain * 1e6
let dm_noise_uv = sqrt(dm_az_uv^2 + dm_static_uv^2)
let ci_az_uv = $ci_az * 1e6
let ci_static_uv = $ci_static / $ci_gain * 1e6
let ci_noise_uv = sqrt(ci_az_uv^2 + ci_static_uv^2)
echo "dm_gain = $dm_gain"
echo "dm_az_uv = $&dm_az_uv"
echo "dm_static_uv = $&dm_static_uv"
echo "dm_noise_uv = $&dm_noise_uv"
let dm_noise_lsb = dm_noise_uv / 781.25
echo "dm_noise_lsb = $&dm_noise_lsb"
echo "ci_gain = $ci_gain"
echo "ci_az_uv = $&ci_az_uv"
echo "ci_static_uv = $&ci_static_uv"
echo "ci_noise_uv = $&ci_noise_uv"
.endc
.end
