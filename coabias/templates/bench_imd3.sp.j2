classd_bias IMD3 of the bench driver with and without the injection, written by coabias from bench_imd3.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* Two copies of the bench driver take the same tones. XBIASED has its CS
* gate on OUT of the block; XFIXED has it on an ideal source set, in the
* same run, to OUT at the operating point with no drive. Both outputs, and
* OUT after them, are written over whole periods of the two-tone signal,
* settle_periods envelope periods after the tones start.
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
Xbiased out rfin rfbiased drvsupply cascode_driver
Vfixed fixed 0 dc 0.7
Xfixed fixed rfin rffixed drvsupply cascode_driver
.control
* the window is set before op, in the constant plot that tran still sees
let window_start = quiet_s + {{ settle_periods }} / spacing
let window_stop = window_start + {{ window_periods }} / spacing
op
let vq_fixed_v = v(out)
print vq_fixed_v
alter vfixed dc = vq_fixed_v
tran {{ step }} $&window_stop 0 {{ step }}
meas tran vquiet avg v(out) from={{ quiet_settle }} to=$&quiet_s
print vquiet
echo "$&window_start $&window_stop $&spacing {{ carrier }}" > window.txt
linearize v(rfbiased) v(rffixed) v(out)
wrdata drivers.txt v(rfbiased) v(rffixed) v(out)
.endc
.end
