M3 and RL fall onto the VQ rail, written by coabias from sizing_fall.sp.j2
{{ header }}
* An ideal injection current holds OUT above the rail until the start, then
* stops while the gate of M3 steps to the supply.
Vsupply vdd 0 {{ vdd }}
Vrail railsrc 0 {{ vq }}
Rrail railsrc rail {{ rail_ohm }}
{% for bar in range(rl_bars) -%}
XRL{{ bar }} out rail 0 sky130_fd_pr__res_high_po_{{ rl_model }} l={{ rl_l }}
{% endfor -%}
CL out 0 {{ cload }}
Cwire out 0 {{ cwire }}
Iinject 0 out pulse({{ inject }} 0 {{ start }} 0.2n 0.2n 1 2)
Vgate gate 0 pulse(0 {{ vdd }} {{ start }} 0.5n 0.5n 1 2)
{% if fingers > 0 -%}
XM3 out gate rail out sky130_fd_pr__nfet_01v8_lvt w={{ finger_w }} l={{ l }} m={{ fingers }}
{% endif -%}
.tran 20p {{ stop }}
.control
run
meas tran vhigh find v(out) at={{ start }}
meas tran vlow find v(out) at={{ stop }}
let level90 = vlow + 0.9 * (vhigh - vlow)
let level10 = vlow + 0.1 * (vhigh - vlow)
meas tran t90 when v(out)=$&level90 fall=1
meas tran t10 when v(out)=$&level10 fall=1
let t90_10_ns = (t10 - t90) * 1e9
let step_v = vhigh - vlow
print t90_10_ns step_v
.endc
.end
