classd_bias power-up from a discharged state, written by coabias from bench_powerup.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* VDD rises from 0 V in tramp with every node at 0 V and no RF; OUT is
* averaged over the last microsecond of the hold that follows, and its
* highest value on the way is kept as well.
{%- if force %}
* X is held at {{ force }} V from the start, so the injection turns on as soon
* as the reference lets it; the rail is averaged in place of OUT. A run in
* which OUT does not end above VQ prints no figure, so that a force that
* missed X fails.
{%- endif %}
.param tramp={{ ramps[0] }}
Vsupply vdd 0 pwl(0 0 {tramp} {vdd})
Vground vss 0 0
Vrfin rfin 0 0
Xdut vdd vss rfin out vq {{ cell }}
{%- if force %}
Vforce xdut.x 0 {{ force }}
{%- endif %}
Cload out 0 20p
Vdrive_rf rfdrive 0 0
Xdriver out rfdrive rfout vdd cascode_driver
.control
{%- for ramp in ramps %}
alterparam tramp={{ ramp }}
reset
tran {{ step }} {{ ramp_s[loop.index0] + hold }} uic
{%- if force %}
meas tran rail_avg avg v(vq) from={{ ramp_s[loop.index0] + hold - 1e-6 }} to={{ ramp_s[loop.index0] + hold }}
let lift = v(out) - v(vq)
meas tran lift_avg avg lift from={{ ramp_s[loop.index0] + hold - 1e-6 }} to={{ ramp_s[loop.index0] + hold }}
meas tran out_top max v(out) from=0 to={{ ramp_s[loop.index0] + hold }}
if lift_avg > {{ injecting_v }}
let rail_v = rail_avg
let peak_v = out_top
print rail_v peak_v
else
echo "powerup: OUT stands $&lift_avg V above VQ with X held, so the injection is not on"
end
{%- else %}
meas tran vq_v avg v(out) from={{ ramp_s[loop.index0] + hold - 1e-6 }} to={{ ramp_s[loop.index0] + hold }}
meas tran peak_v max v(out) from=0 to={{ ramp_s[loop.index0] + hold }}
print vq_v peak_v
{%- endif %}
{%- endfor %}
.endc
.end
