classd_bias reference core alone, {{ variant }}, written by coabias from study_ref_core.sp.j2
{{ header }}
* The core and the unit-current loop of the reference with real mirrors,
* loaded only by their own devices. ref_p is the pedestal, ref_r is VR.
{{ netlist }}
Vsupply vdd 0 {vdd}
Xref vdd 0 vq0 pg {{ ports }} ref_core
{{ probe }}
.control
op
let vq0_v = v(vq0)
let vr_v = v(xref.ref_r)
let ref_ua = -i(vsupply) * 1e6
let split_mv = (v(xref.ref_a) - v(xref.ref_b)) * 1e3
print vq0_v vr_v ref_ua split_mv
{{ control }}
.endc
.end
