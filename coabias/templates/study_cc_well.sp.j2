classd_bias two tones from a 50 ohm source, written by coabias from study_cc_well.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* The twotone drive of tone_v open-circuit per tone behind 50 ohm. Vsense
* reads what the source gives RFIN; Vjunction, when the netlist carries a
* junction of CC to the substrate, reads what that junction conducts.
.param tquiet={{ quiet }}
.csparam quiet_s={tquiet}
.csparam spacing={{ spacing }}
Vsupply vdd 0 {{ vdd }}
Vground vss 0 0
Vtone1 rfsrc rfmid sin(0 {{ tone_v }} { {{ carrier }} - {{ spacing }} / 2 } {tquiet})
Vtone2 rfmid 0 sin(0 {{ tone_v }} { {{ carrier }} + {{ spacing }} / 2 } {tquiet})
Rsource rfsrc rfsense 50
Vsense rfsense rfin 0
Xdut vdd vss rfin out vq {{ cell }}
Cload out 0 20p
Vdrive_supply drvsupply 0 {{ vdd }}
Xdriver out rfin rfout drvsupply cascode_driver
.control
let window_start = quiet_s + 0.75 / spacing
let window_stop = quiet_s + 1.75 / spacing
tran {{ step }} $&window_stop 0 {{ step }}
meas tran vquiet avg v(out) from={{ quiet_settle }} to=$&quiet_s
meas tran vmax_v max v(out) from=$&window_start to=$&window_stop
meas tran rfin_min_v min v(rfin) from=$&window_start to=$&window_stop
meas tran source_avg avg i(vsense) from=$&window_start to=$&window_stop
let b_v = vmax_v - vquiet
let source_avg_ua = source_avg * 1e6
print b_v vmax_v rfin_min_v source_avg_ua
{%- if junction %}
meas tran junction_avg avg i(v.xdut.vjunction) from=$&window_start to=$&window_stop
meas tran junction_max max i(v.xdut.vjunction) from=$&window_start to=$&window_stop
let junction_avg_ua = junction_avg * 1e6
let junction_peak_ma = junction_max * 1e3
print junction_avg_ua junction_peak_ma
{%- endif %}
.endc
.end
