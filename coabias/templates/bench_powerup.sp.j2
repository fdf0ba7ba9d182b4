classd_bias power-up from a discharged state, written by coabias from bench_powerup.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* VDD rises from 0 V in tramp with every node at 0 V and no RF; OUT is
* averaged over the last microsecond of the hold that follows, and its
* highest value on the way is kept as well.
.param tramp={{ ramps[0] }}
Vsupply vdd 0 pwl(0 0 {tramp} {vdd})
Vground vss 0 0
Vrfin rfin 0 0
Xdut vdd vss rfin out vq {{ cell }}
Cload out 0 20p
Vdrive_rf rfdrive 0 0
Xdriver out rfdrive rfout vdd cascode_driver
.control
{%- for ramp in ramps %}
alterparam tramp={{ ramp }}
reset
tran {{ step }} {{ ramp_s[loop.index0] + hold }} uic
meas tran vq_v avg v(out) from={{ ramp_s[loop.index0] + hold - 1e-6 }} to={{ ramp_s[loop.index0] + hold }}
meas tran peak_v max v(out) from=0 to={{ ramp_s[loop.index0] + hold }}
print vq_v peak_v
{%- endfor %}
.endc
.end
