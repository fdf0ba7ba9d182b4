classd_bias loop gain by double injection, written by coabias from bench_loop.sp.j2
.include {{ header }}
.include {{ netlist }}
{% include "driver.sp.j2" %}
* The loop is open between lgy (the driving side of the cut net) and lgx
* (the gates it drove). Vlg injects in series and Ilg in shunt, one at a
* time, and the two ratios give the loop gain with both sides loaded.
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vrfin rfin 0 0
Xdut vdd vss rfin out vq lgx lgy {{ probe }} {{ cell }}
Cload out 0 20p
Vdrive_rf rfdrive 0 0
Vdrive_supply drvsupply 0 {vdd}
Xdriver out rfdrive rfout drvsupply cascode_driver
{%- if pin_cap %}
Cpin vq 0 {{ pin_cap }}
{%- endif %}
{%- if sink %}
Isink 0 vq dc {{ sink }}
{%- endif %}
{%- if force %}
Vforce {{ probe }} 0 {{ force }}
{%- endif %}
.param inj=0
Vlg lgx lgy dc 0 ac {1-inj}
Ilg 0 lgx dc 0 ac {inj}
.control
op
let out_v = v(out)
let vq_v = v(vq)
print out_v vq_v
{%- if gap %}
let drain_gap_mv = (v(xdut.rep) - v(out)) * 1e3
print drain_gap_mv
{%- endif %}
alterparam inj=0
reset
ac dec {{ points }} {{ start }} {{ stop }}
let tv = -v(lgy) / v(lgx)
wrdata tv.txt tv
alterparam inj=1
reset
ac dec {{ points }} {{ start }} {{ stop }}
let ti = i(vlg) / (1 - i(vlg))
wrdata ti.txt ti
.endc
.end
