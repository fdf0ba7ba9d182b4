classd_bias slow envelope ramp through the threshold, written by coabias from bench_ramp.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* One carrier whose amplitude rises linearly from 0 V to amax over tramp
* and falls back over tramp; OUT is written for the edge count.
.param tquiet={{ quiet }} tramp={{ ramp }} amax={{ amax }}
.csparam quiet_s={tquiet}
.csparam end_s={tquiet + 2 * tramp + {{ tail }}}
Vsupply vdd 0 {vdd}
Vground vss 0 0
Brf rfin 0 V = amax * max(0, 1 - abs(time - tquiet - tramp) / tramp) * (time > tquiet) * sin(2 * pi * {{ carrier }} * (time - tquiet))
Xdut vdd vss rfin out vq {{ cell }}
Cload out 0 {{ cload }}
Vdrive_supply drvsupply 0 {vdd}
Xdriver out rfin rfout drvsupply cascode_driver
.control
tran {{ step }} $&end_s 0 {{ step }}
meas tran vquiet avg v(out) from={{ quiet_settle }} to=$&quiet_s
echo "$&vquiet" > quiet.txt
linearize v(out)
wrdata out.txt v(out)
.endc
.end
