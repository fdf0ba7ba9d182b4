small-tone harmonics of the bench cascode driver under its load line, written by coabias from bench_harmonics.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* One slow tone on the gate bias; at this frequency the drain current
* follows the DC transfer curve, so its harmonics give G2 and G3.
Vsupply supply 0 {{ vdd }}
Vgate gate 0 dc {{ bias }} sin({{ bias }} {{ amplitude }} {{ frequency }} 0 0 90)
Vline line 0 {{ vdd }}
Rline line sense {{ driver.load_ohm }}
Vsense sense drain 0
Xcore gate drain supply cascode_core
.options reltol=1e-8 abstol=1e-15 vntol=1e-10
.control
op
let iq_a = i(vsense)
let gm_s = @m.xcore.xcs.msky130_fd_pr__nfet_01v8_lvt[gm]
print iq_a gm_s
alter vline dc = {{ vdd }} + {{ driver.load_ohm }} * iq_a
tran {{ 1 / frequency / 200 }} {{ 2 / frequency }} 0 {{ 1 / frequency / 400 }}
linearize i(vsense)
wrdata {{ data }} i(vsense)
.endc
.end
