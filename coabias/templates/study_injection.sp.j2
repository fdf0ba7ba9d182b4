bench cascode driver with an ideal injection at its CS gate, written by coabias from study_injection.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* Eq. (1) of the reference paper (section II.B) on top of the bias: the
* injection peaks with the two-tone envelope, at t = k / spacing.
.param bias={{ bias }} inj_b={{ inj_b }} inj_r={{ inj_r }} tone_v={{ tone_v }} spacing={{ spacing }}
Vsupply drvsupply 0 {vdd}
Binject bias 0 V = bias + inj_b * cos(2 * pi * spacing * time) + inj_r * inj_b * cos(4 * pi * spacing * time)
Vtone1 rfin rfmid sin(0 {tone_v} { {{ carrier }} - spacing / 2 } 0)
Vtone2 rfmid 0 sin(0 {tone_v} { {{ carrier }} + spacing / 2 } 0)
Xdriver bias rfin rfout drvsupply cascode_driver
.control
tran {{ step }} {{ stop }} 0 {{ step }}
echo "{{ start }} {{ stop }} {{ spacing }} {{ carrier }}" > window.txt
linearize v(rfout)
wrdata drivers.txt v(rfout)
.endc
.end
