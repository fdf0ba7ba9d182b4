classd_bias supply step, written by coabias from bench_supply.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* The block settles at {vdd}, then VDD rises to the top of the supply range
* in tedge and falls back after thold. OUT is written from the first edge
* on; the post script reads it from tsettle after each edge.
.param tstart={{ start }} tedge={{ edge }} thold={{ hold }} vtop={{ top }}
.csparam up_s={tstart}
.csparam down_s={tstart + tedge + thold}
.csparam end_s={tstart + 2 * (tedge + thold)}
Vsupply vdd 0 pwl(0 {vdd} {tstart} {vdd} {tstart + tedge} {vtop} {tstart + tedge + thold} {vtop}
+ {tstart + 2 * tedge + thold} {vdd})
Vground vss 0 0
Vrfin rfin 0 0
Xdut vdd vss rfin out vq {{ cell }}
Cload out 0 20p
Vdrive_rf rfdrive 0 0
Xdriver out rfdrive rfout vdd cascode_driver
.control
tran {{ step }} $&end_s 0 {{ step }}
echo "$&up_s $&down_s $&end_s {{ edge_s }} {{ settle_s }}" > window.txt
linearize v(out) v(vdd)
wrdata out.txt v(out) v(vdd)
.endc
.end
