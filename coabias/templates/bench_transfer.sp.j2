transfer curve of the bench cascode driver under its load line, written by coabias from bench_transfer.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* The RF load line of the tank is emulated at DC by the load resistor from
* a source that puts the quiescent drain at the supply.
Vsupply supply 0 {{ vdd }}
Vgate gate 0 {{ bias }}
Vline line 0 {{ vdd }}
Rline line sense {{ driver.load_ohm }}
Vsense sense drain 0
Xcore gate drain supply cascode_core
.options reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
op
let iq_a = i(vsense)
print iq_a
alter vline dc = {{ vdd }} + {{ driver.load_ohm }} * iq_a
dc vgate {{ start }} {{ stop }} {{ step }}
wrdata {{ data }} i(vsense)
.endc
.end
