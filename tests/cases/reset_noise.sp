* reset_noise: sa_ci_cell held in its reset phase, .noise of the V_ci node

.param vlsbc = 0.205
.param vxt = 0.35
.param ibn = 3u
.param ibias = 0.3u
.param cap_cci = 2.8
.param rep_ci_w = 0.42
.param rep_ci_l = 4
.param rep_n_w = 1
.param rep_n_l = 2
.param rep_cas_w = 1
.param rep_cas_l = 0.5

VDA VDDA 0 {vdd}
VDD VDDD 0 {vdd}
VSS VSS 0 0
VL VLSBC 0 {vlsbc} ac 1
VXT VXT 0 {vxt}
VT VTOP 0 1.4
VCLK CLK_CI 0 0

* bias lines as in ci_loop.sp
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

XCCI VCI VSS sky130_fd_pr__cap_mim_m3_1 w={cap_cci} l={cap_cci}
XDUT VDDA VDDD VSS VTOP VCI TCI VCAS VBIAS VLSBC VBN CLK_CI sa_ci_cell

.control
set num_threads=1
op
let tci_v = v(tci)
echo "tci_v = $&tci_v"
* 1 Hz to 10 THz covers SW2's corner (about 10 GHz) with room
noise v(vci) VL dec 20 1 1e13
setplot noise2
let vci_noise_uv = onoise_total * 1e6
echo "vci_noise_uv = $&vci_noise_uv"
.endc
.end
