* ci_loop: sa_ci_cell with C_T split into C_L and C_R, for the equations' checks

.param vref = 0.70
.param vlsbc = 0.205
.param vxt = 0.35
.param ibn = 3u
.param ibias = 0.3u
.param rep_ci_w = 0.42
.param rep_ci_l = 4
.param rep_n_w = 1
.param rep_n_l = 2
.param rep_cas_w = 1
.param rep_cas_l = 0.5
.param cap_cl = 13.315
.param cap_cr = 4.2
.param cap_cci = 2.8
.param ramp_codes = 16
.param ramp_lsb = 8m

* supplies and global levels
VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VSS VSS 0 0
VL VLSBC 0 {vlsbc}
VXT VXT 0 {vxt}

* one buffered replica a bias line, as in benches/ci_steps.sp
VSB VSUPB 0 {vdd}
IBN VSUPB VBNR {ibn}
XRN VBNR VBNR VSS VSS sky130_fd_pr__nfet_01v8 w={rep_n_w} l={rep_n_l}
EBN VBN 0 VBNR 0 1
IBB VSUPB VBIASR {ibias}
XRB VBIASR VBIASR VLSBC VSS sky130_fd_pr__nfet_01v8 w={rep_ci_w} l={rep_ci_l}
EBB VBIAS 0 VBIASR 0 1
ICB VSUPB VCASR {ibias}
XRC VCASR VCASR VXT VSS sky130_fd_pr__nfet_01v8 w={rep_cas_w} l={rep_cas_l}
ECB VCAS 0 VCASR 0 1

* M_ci's twin at V_ci = V_lsbc with its drain near X, for gm, gmb and I_D
VYM YM 0 0.33
XMT YM VBIAS VLSBC VSS sky130_fd_pr__nfet_01v8 w={rep_ci_w} l={rep_ci_l}

* clock, input and sampling
VCLK CLK_CI 0 PULSE(0 {vdd} 15n 0.2n 0.2n 34.8n 50n)
VIN VIN 0 {vref + 0.8}
VSMP SMP 0 PWL(0 1 199.5n 1 199.6n 0)
SSH VIN VTOP SMP 0 swsh
.model swsh sw vt=0.5 vh=0.1 ron=100 roff=1e12

* C_T = C_L + C_R; the ramp steps down by ramp_codes in the reset phase after cycle 4
VRAMP VRAMP 0 PWL(0 0.5 405n 0.5 406n {0.5 - ramp_codes * ramp_lsb})
XCL VTOP VSS sky130_fd_pr__cap_mim_m3_1 w={cap_cl} l={cap_cl}
XCR VTOP VRAMP sky130_fd_pr__cap_mim_m3_1 w={cap_cr} l={cap_cr}
XCCI VCI VSS sky130_fd_pr__cap_mim_m3_1 w={cap_cci} l={cap_cci}
XDUT VDDA VDDD VSS VTOP VCI TCI VCAS VBIAS VLSBC VBN CLK_CI sa_ci_cell

.options reltol=1e-4 chgtol=1e-17

.control
set num_threads=1
save all @m.xmt.msky130_fd_pr__nfet_01v8[gm] @m.xmt.msky130_fd_pr__nfet_01v8[gmbs] @m.xmt.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xn1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xn1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xn2.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xn2.msky130_fd_pr__nfet_01v8[id]
op
let n1_gm_id = @m.xdut.xn1.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xn1.msky130_fd_pr__nfet_01v8[id]
let n2_gm_id = @m.xdut.xn2.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xn2.msky130_fd_pr__nfet_01v8[id]
echo "n1_gm_id = $&n1_gm_id"
echo "n2_gm_id = $&n2_gm_id"
let gm_id = @m.xmt.msky130_fd_pr__nfet_01v8[gm] / @m.xmt.msky130_fd_pr__nfet_01v8[id]
let gms_id = (@m.xmt.msky130_fd_pr__nfet_01v8[gm] + @m.xmt.msky130_fd_pr__nfet_01v8[gmbs]) / @m.xmt.msky130_fd_pr__nfet_01v8[id]
let id_ua = @m.xmt.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "mci_gm_id = $&gm_id"
echo "mci_gms_id = $&gms_id"
echo "mci_id_ua = $&id_ua"

tran 0.01n 450n 0 0.1n
let vhalf = v(vdda)[0] / 2
let vtrip = v(vlsbc)[0]

* steps 1 to 4, each with its crossing of V_lsbc, SW1-off and loop delay
let k = 1
while k <= 4
  let t_begin = 150n + 50n * k
  let t_rise = t_begin + 15n
  meas tran v_begin find v(vtop) at=$&t_begin
  let t_end = t_begin + 49.9n
  meas tran v_end find v(vtop) at=$&t_end
  let step = (v_begin - v_end) * 1000
  meas tran t_cross when v(vci)=$&vtrip rise=1 td=$&t_rise
  meas tran t_off when v(tci)=$&vhalf fall=1 td=$&t_rise
  meas tran v_off find v(vci) at=$&t_off
  meas tran t_o1 when v(xdut.o1)=$&vhalf fall=1 td=$&t_cross
  let stage1_ns = (t_o1 - t_cross) * 1e9
  echo "stage1_ns = $&stage1_ns"
  let t_slope = t_cross - 1n
  meas tran v_slope find v(vci) at=$&t_slope
  let delay_ns = (t_off - t_cross) * 1e9
  let slope = (vtrip - v_slope) / 1n * 1e-6
  let v_off_mv = v_off * 1000
  echo "step_mv = $&step"
  echo "v_off_mv = $&v_off_mv"
  echo "delay_ns = $&delay_ns"
  echo "slope_v_us = $&slope"
  let k = k + 1
end

* the ramp's step on C_R, in the reset phase after cycle 4
* less V_top's own drift over the same part of the reset phase one cycle earlier
meas tran v_before find v(vtop) at=404n
meas tran v_after find v(vtop) at=412n
meas tran d_before find v(vtop) at=354n
meas tran d_after find v(vtop) at=362n
let ramp_mv = ((v_before - v_after) - (d_before - d_after)) * 1000
let drift_uv = (d_before - d_after) * 1e6
echo "drift_uv = $&drift_uv"
echo "ramp_step_mv = $&ramp_mv"
.endc
.end
