MS drop when closed and leakage when open, written by coabias from sizing_switch.sp.j2
{{ header }}
* MS switches M2's source to VDD.
* Closed: gate at VSS, I2MAX drawn from its drain. The current follows one
* RL bar at a fixed voltage, as I2MAX follows RS.
* Open: gate at VDD; M2 at VBP, set by MBP on its replica MSR at IBP, drives
* OUT held at VQ, and what M2 passes is the leakage that reaches OUT.
Vsupply vdd 0 {{ vdd }}
Vrs rs 0 0.2
XRS rs 0 0 sky130_fd_pr__res_high_po_{{ rl_model }} l={{ rl_l }}
Bclosed source 0 I = {{ current }} * (-i(Vrs)) * {{ rs_nominal_ohm }} / 0.2
XMSclosed source 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ ms_finger }} l={{ ms_l }} m={{ ms_fingers }}

XMSR bp_s 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ msr_finger }} l={{ ms_l }} m={{ msr_fingers }}
XMBP vbp vbp bp_s vdd sky130_fd_pr__pfet_01v8_lvt w={{ finger_w }} l={{ l }} m={{ bp_fingers }}
Ibp vbp 0 {{ ibp }}
XMSopen m2s vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ ms_finger }} l={{ ms_l }} m={{ ms_fingers }}
XM2 leak vbp m2s vdd sky130_fd_pr__pfet_01v8_lvt w={{ finger_w }} l={{ l }} m={{ m2_fingers }}
Vleak leak 0 {{ vq }}
.control
op
let drop_v = {{ vdd }} - v(source)
let leak_ua = i(vleak) * 1e6
let closed_ua = {{ current }} * (-i(vrs)) * {{ rs_nominal_ohm }} / 0.2 * 1e6
print drop_v leak_ua closed_ua
.endc
.end
