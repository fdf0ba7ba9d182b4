gate-drain and drain-bulk capacitance of one extracted layout, written by coabias from study_cap_ac.sp.j2
{{ header }}
{{ netlist }}
Xdut d g s b {{ cell }}
Vdrain d 0 dc {{ vd }} ac 1
Vgate g 0 dc {{ vg }}
Vsource s 0 0
Vbody b 0 0
.control
ac lin 1 {{ frequency }} {{ frequency }}
let cgd_ff = abs(imag(i(vgate))) / (2 * pi * {{ frequency }}) * 1e15
let cdb_ff = abs(imag(i(vbody))) / (2 * pi * {{ frequency }}) * 1e15
print cgd_ff cdb_ff
.endc
.end
