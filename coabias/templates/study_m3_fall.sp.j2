M3 discharge of the loaded output onto the VQ rail, written by coabias from study_m3_fall.sp.j2
{{ header }}
* The rail is an ideal source behind rail_ohm; OUT starts step_v above it.
Vsupply vdd 0 {vdd}
Vrail railsrc 0 {{ vq }}
Rrail railsrc rail {{ rail_ohm }}
RL out rail {{ rl_ohm }}
CL out 0 {{ cload }}
Cwire out 0 {{ cwire }}
Vgate gate 0 pulse(0 {vdd} 1n 0.5n 0.5n 1u 2u)
{% for finger in range(fingers) -%}
XM3_{{ finger }} out gate rail out sky130_fd_pr__nfet_01v8_lvt w={{ finger_w }} l={{ l }}
{% endfor -%}
.ic v(out)={{ vq + step }}
.tran 20p 400n uic
.control
run
meas tran t90 when v(out)={{ vq + 0.9 * step }} fall=1
meas tran t10 when v(out)={{ vq + 0.1 * step }} fall=1
let t90_10_ns = (t10 - t90) * 1e9
print t90_10_ns
.endc
.end
