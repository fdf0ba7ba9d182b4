classd_bias VQ rail impedance at rest and while sinking, written by coabias from bench_rail.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* An AC current of 1 A into VQ reads its impedance; the DC current isink
* stands for the injection that the rail sinks while OUT is high.
.param isink=0
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vrfin rfin 0 0
Xdut vdd vss rfin out vq {{ cell }}
Cload out 0 20p
Vdrive_rf rfdrive 0 0
Vdrive_supply drvsupply 0 {vdd}
Xdriver out rfdrive rfout drvsupply cascode_driver
Isink 0 vq dc {isink}
Iprobe 0 vq dc 0 ac 1
.nodeset v(xdut.ref_a)=0.85
.control
{%- for current in sinks %}
alterparam isink={{ current }}
reset
ac dec {{ points }} {{ start }} {{ stop }}
let zmag = mag(v(vq))
meas ac zrail_ohm max zmag from={{ start }} to={{ limit_hz }}
print zrail_ohm
{%- endfor %}
.endc
.end
