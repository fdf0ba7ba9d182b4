classd_bias VQ rail impedance at rest and while sinking, written by coabias from bench_rail.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* An AC current of 1 A into VQ reads its impedance; the DC current isink
* stands for the injection that the rail sinks while OUT is high. The band's
* upper end is read by interpolation, since no sweep point falls on it.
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
.control
{%- for current in sinks %}
alterparam isink={{ current }}
reset
ac dec {{ points }} {{ start }} {{ stop }}
let zmag = mag(v(vq))
meas ac zband max zmag from={{ band_hz }} to={{ limit_hz }}
meas ac zedge find zmag at={{ limit_hz }}
let zrail_ohm = zband
if zedge > zband
  let zrail_ohm = zedge
end
print zrail_ohm
{%- if current == 0 %}
let zrail_rest_ohm = zrail_ohm
print zrail_rest_ohm
{%- endif %}
{%- endfor %}
.endc
.end
