classd_bias release of OUT from a forced level, written by coabias from bench_release.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* The block is powered and at rest; OUT is held at each level for the
* operating point, then released and read after the hold.
.param vstart=1.0
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vrfin rfin 0 0
Xdut vdd vss rfin out vq {{ cell }}
Cload out 0 20p
Vdrive_rf rfdrive 0 0
Vdrive_supply drvsupply 0 {vdd}
Xdriver out rfdrive rfout drvsupply cascode_driver
.ic v(out)={vstart}
.control
{%- for level in levels %}
alterparam vstart={{ level }}
reset
tran {{ step }} {{ hold }}
meas tran vq_v avg v(out) from={{ hold - 0.5e-6 }} to={{ hold }}
print vq_v
{%- endfor %}
.endc
.end
