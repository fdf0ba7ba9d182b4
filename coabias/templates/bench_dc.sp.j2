classd_bias quiescent point, written by coabias from bench_dc.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* RFIN at 0 V; OUT carries 20 pF and the CS gate of the bench driver.
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vrfin rfin 0 0
Xdut vdd vss rfin out vq {{ cell }}
Cload out 0 20p
Vdrive_rf rfdrive 0 0
Vdrive_supply drvsupply 0 {vdd}
Xdriver out rfdrive rfout drvsupply cascode_driver
.control
op
let vq_v = v(out)
let iq_ua = -i(vsupply) * 1e6
* VQBUF's offset: the rail VQ against the filtered VQ0 that it follows
let vqbuf_offset_mv = (v(vq) - v(xdut.vq0f)) * 1e3
print vq_v iq_ua vqbuf_offset_mv
.endc
.end
