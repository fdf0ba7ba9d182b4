injection branch M2, MS and RL against the replica MBP, written by coabias from sizing_branch.sp.j2
{{ header }}
* MBP's drain is held at the designed top of OUT, and its source sits on
* MSR, the replica of MS scaled by MBP to M2. VBP is swept, and the point
* where MBP carries IBP is read from the data. IBP follows the current of
* one RL bar at a fixed voltage, as the reference current follows RS of the
* same kind.
Vsupply vdd 0 {{ vdd }}
Vrail rail 0 {{ vq + rail_shift }}
Vreplica replica 0 {{ vq + b_design }}
Vreplica_sense rep replica 0
XMSR bp_s 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ msr_finger }} l={{ ms_l }} m={{ msr_fingers }}
XMBP rep vbp bp_s vdd sky130_fd_pr__pfet_01v8_lvt w={{ finger_w }} l={{ l }} m={{ bp_fingers }}
Vbp vbp 0 {{ vdd }}
Vrs rs 0 0.2
XRS rs 0 0 sky130_fd_pr__res_high_po_{{ rl_model }} l={{ rl_l }}

* output branch
XMS m2s 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ ms_finger }} l={{ ms_l }} m={{ ms_fingers }}
XM2 m2d vbp m2s vdd sky130_fd_pr__pfet_01v8_lvt w={{ finger_w }} l={{ l }} m={{ m2_fingers }}
Vout_sense m2d out 0
{% for bar in range(rl_bars) -%}
XRL{{ bar }} out rail 0 sky130_fd_pr__res_high_po_{{ rl_model }} l={{ rl_l }}
{% endfor -%}
.control
dc vbp {{ vdd }} 0 -0.0005
let ibp_target = {{ ibp }} * (-i(vrs)) * {{ rs_nominal_ohm }} / 0.2
wrdata {{ data }} i(vreplica_sense) ibp_target v(out) i(vout_sense) v(m2s)
.endc
.end
