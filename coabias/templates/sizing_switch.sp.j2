MS drop when closed and leakage when open, written by coabias from sizing_switch.sp.j2
{{ header }}
* Closed: I2MAX flows through MS into OUT held at its top, gate at VSS. The
* current follows one RL bar at a fixed voltage, as I2MAX follows RS.
* Open: the drain of M2 sits at the supply, gate at the supply, OUT at VQ.
Vsupply vdd 0 {{ vdd }}
Vrs rs 0 0.2
XRS rs 0 0 sky130_fd_pr__res_high_po_{{ rl_model }} l={{ rl_l }}
Bclosed vdd source I = {{ current }} * (-i(Vrs)) * {{ rs_nominal_ohm }} / 0.2
Vtop top 0 {{ v_top }}
XMSclosed top 0 source vdd sky130_fd_pr__pfet_01v8_lvt w={{ finger_w }} l={{ l }} m={{ fingers }}
Vquiet quiet 0 {{ vq }}
Vleak leak quiet 0
XMSopen leak vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ finger_w }} l={{ l }} m={{ fingers }}
.control
op
let drop_v = v(source) - {{ v_top }}
let leak_ua = i(vleak) * 1e6
let closed_ua = {{ current }} * (-i(vrs)) * {{ rs_nominal_ohm }} / 0.2 * 1e6
print drop_v leak_ua closed_ua
.endc
.end
