classd_bias two-tone drive, written by coabias from bench_twotone.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* Two tones of tone_v spaced by spacing_hz around the carrier start after
* tquiet; OUT is read over one envelope period from 0.75 periods later, so
* that the end of the injection around the second envelope peak, with the
* kick of the switch and the order of the gate edges GS and G3, lies well
* inside the window.
.param tquiet={{ quiet }}
.csparam quiet_s={tquiet}
.csparam spacing={spacing_hz}
Vsupply vdd 0 {vdd}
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
meas tran vmin min v(out) from=$&window_start to=$&window_stop
let b_v = vmax_v - vquiet
let ripple_mv = (vmax_v - vmin) * 1e3
print b_v vmax_v ripple_mv
echo "$&window_start $&window_stop $&spacing" > window.txt
linearize v(out) v(xdut.gs) v(xdut.g3)
wrdata out.txt v(out)
wrdata gates.txt v(xdut.gs) v(xdut.g3)
.endc
.end
