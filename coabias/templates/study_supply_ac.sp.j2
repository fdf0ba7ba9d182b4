classd_bias supply rejection by AC on VDD, written by coabias from study_supply_ac.sp.j2
.include {{ header }}
.include {{ netlist }}
{% include "driver.sp.j2" %}
* VDD carries the AC source; the bench driver's supply is clean. With force
* set, X is held low, so the injection stays on and OUT sits at VQ + B.
Vsupply vdd 0 dc {vdd} ac 1
Vground vss 0 0
Vrfin rfin 0 0
Xdut vdd vss rfin out vq {{ probe }} {{ cell }}
Cload out 0 20p
Vdrive_rf rfdrive 0 0
Vdrive_supply drvsupply 0 {vdd}
Xdriver out rfdrive rfout drvsupply cascode_driver
{%- if force %}
Vforce {{ probe }} 0 {{ force }}
{%- endif %}
.control
op
let out_v = v(out)
let vq_v = v(vq)
let gate_v = v(vdd) - v(xdut.vbp)
print out_v vq_v gate_v
ac dec {{ points }} {{ start }} {{ stop }}
let h_vq = v(vq)
let h_out = v(out)
let h_b = v(out) - v(vq)
let h_gate = 1 - v(xdut.vbp)
wrdata supply_ac.txt h_vq h_out h_b h_gate
.endc
.end
