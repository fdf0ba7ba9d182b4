classd_bias supply step, written by coabias from bench_supply.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* The block settles at {vdd}, then VDD rises to the top of the supply range
* in edge_s and falls back after thold. OUT, VDD and VQ are written at
* every time point, not resampled, so that a short peak after a fast edge
* is kept; the post script reads them over the whole run.
{%- if force %}
* X is held at {{ force }} V from the start, under the threshold of E, so the
* injection stays on through both edges as under a long burst.
{%- endif %}
.param tstart={{ start }} thold={{ hold }} vtop={{ top }}
.csparam up_s={tstart}
.csparam rise_s={edge_s}
.csparam down_s={tstart + edge_s + thold}
.csparam end_s={tstart + 2 * (edge_s + thold)}
Vsupply vdd 0 pwl(0 {vdd} {tstart} {vdd} {tstart + edge_s} {vtop} {tstart + edge_s + thold} {vtop}
+ {tstart + 2 * edge_s + thold} {vdd})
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
tran {{ step }} $&end_s 0 {{ step }}
echo "$&up_s $&down_s $&end_s $&rise_s {{ 1 if force else 0 }}" > window.txt
wrdata out.txt v(out) v(vdd) v(vq)
.endc
.end
