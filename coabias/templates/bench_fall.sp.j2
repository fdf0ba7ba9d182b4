classd_bias fall of OUT after the drive stops, written by coabias from bench_fall.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* One tone of twice tone_v runs from tquiet for a whole number of carrier
* periods, so it stops at a zero crossing; OUT falls for tfall after that.
* The rail is read 3 ns after OUT passes its 10 % level.
.param tquiet={{ quiet }} tdrive={{ drive }} tfall={{ fall }}
.param tstop={tquiet + tdrive}
.csparam quiet_s={tquiet}
.csparam stop_s={tstop}
.csparam end_s={tstop + tfall}
Vsupply vdd 0 {vdd}
Vground vss 0 0
Brf rfin 0 V = 2 * {tone_v} * sin(2 * pi * {{ carrier }} * (time - tquiet)) * (time > tquiet) * (time < tstop)
Xdut vdd vss rfin out vq {{ cell }}
Cload out 0 {cload}
Vdrive_supply drvsupply 0 {vdd}
Xdriver out rfin rfout drvsupply cascode_driver
.control
tran {{ step }} $&end_s 0 {{ step }}
meas tran vquiet avg v(out) from={{ quiet_settle }} to=$&quiet_s
let high_from = stop_s - {{ high_window }}
meas tran vhigh avg v(out) from=$&high_from to=$&stop_s
let level90 = vquiet + 0.9 * (vhigh - vquiet)
let level10 = vquiet + 0.1 * (vhigh - vquiet)
meas tran t90 when v(out)=$&level90 fall=1 from=$&stop_s
meas tran t10 when v(out)=$&level10 fall=1 from=$&stop_s
let t90_10_ns = (t10 - t90) * 1e9
meas tran rail_quiet avg v(vq) from={{ quiet_settle }} to=$&quiet_s
let probe_at = t10 + 3e-9
meas tran rail_late find v(vq) at=$&probe_at
let rail_pct = abs(rail_late - rail_quiet) / (vhigh - vquiet) * 100
print t90_10_ns rail_pct
.endc
.end
