classd_bias two-tone drive with ripple on VDD, written by coabias from bench_ripple.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* The two-tone drive of the twotone bench, with a sine of ripple_v peak at
* the tone spacing on the block's VDD only; the bench driver's supply is
* clean. The sine rides on the corner's supply, moved inward where needed
* so that VDD stays inside {{ supply_low }} V to {{ supply_high }} V. At ripple_deg = 0 its
* crest falls on each peak of the envelope. It runs from t = 0, and the
* tones start one ripple period after the block has settled, so that the
* quiescent level is OUT's mean over a whole period of the ripple. The
* reference deck runs the same drive again on the same supply centre
* without the ripple and prints how far the ripple moved B.
.param tquiet={ {{ quiet_settle }} + 1 / spacing_hz } ripple_v={{ ripple_v }} ripple_on=1
.param vcentre={min(max(vdd, {{ supply_low }} + ripple_v), {{ supply_high }} - ripple_v)}
.param ripple_phase={90 + ripple_deg - 360 * spacing_hz * tquiet}
.csparam quiet_s={tquiet}
.csparam spacing={spacing_hz}
.csparam ripple_amp={ripple_v}
.csparam ripple_at={ripple_deg}
Vsupply vdd 0 sin({vcentre} {ripple_v * ripple_on} {spacing_hz} 0 0 {ripple_phase})
Vground vss 0 0
Vtone1 rfin rfmid sin(0 {tone_v} { {{ carrier }} - spacing_hz / 2 } {tquiet})
Vtone2 rfmid 0 sin(0 {tone_v} { {{ carrier }} + spacing_hz / 2 } {tquiet})
Xdut vdd vss rfin out vq {{ cell }}
Cload out 0 {cload}
Vdrive_supply drvsupply 0 {vdd}
Xdriver out rfin rfout drvsupply cascode_driver
.control
let window_start = quiet_s + 0.75 / spacing
let window_stop = quiet_s + 1.75 / spacing
tran {{ step }} $&window_stop 0 {{ step }}
meas tran vquiet avg v(out) from={{ quiet_settle }} to=$&quiet_s
meas tran vmax_v max v(out) from=$&window_start to=$&window_stop
let b_v = vmax_v - vquiet
print b_v vmax_v
{%- if reference %}
set b_rippled = $&b_v
{%- endif %}
echo "$&window_start $&window_stop $&spacing $&ripple_amp $&ripple_at $&quiet_s" > window.txt
linearize v(out) v(vdd)
wrdata out.txt v(out) v(vdd)
{%- if reference %}
* the same drive on the same supply centre without the ripple
alterparam ripple_on=0
reset
tran {{ step }} $&window_stop 0 {{ step }}
meas tran vquiet_clean avg v(out) from={{ quiet_settle }} to=$&quiet_s
meas tran vmax_clean max v(out) from=$&window_start to=$&window_stop
let b_move_mv = ($b_rippled - (vmax_clean - vquiet_clean)) * 1e3
print b_move_mv
{%- endif %}
.endc
.end
