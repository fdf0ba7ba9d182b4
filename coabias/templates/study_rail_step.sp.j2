classd_bias VQ rail step response, written by coabias from study_rail_step.sp.j2
{{ header }}
{% include "driver.sp.j2" %}
* A current step of istep into VQ at 100 ns, held for 400 ns, then removed,
* as the rail sees the injection switch on and off.
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vrfin rfin 0 0
Xdut vdd vss rfin out vq {{ cell }}
Cload out 0 20p
Vdrive_rf rfdrive 0 0
Vdrive_supply drvsupply 0 {vdd}
Xdriver out rfdrive rfout drvsupply cascode_driver
Istep 0 vq pulse(0 {{ istep }} 100n 1n 1n 400n 2u)
.control
tran 0.1n 900n
meas tran vrest avg v(vq) from=50n to=100n
meas tran vsink avg v(vq) from=450n to=500n
meas tran vpeak max v(vq) from=100n to=500n
meas tran vdip min v(vq) from=501n to=900n
meas tran vend avg v(vq) from=850n to=900n
let step_mv = (vsink - vrest) * 1e3
let peak_mv = (vpeak - vsink) * 1e3
let dip_mv = (vend - vdip) * 1e3
let band = 0.05 * abs(vpeak - vrest)
let upper = vsink + band
meas tran tsettle when v(vq)=$&upper fall=last from=100n to=500n
let settle_ns = (tsettle - 100e-9) * 1e9
print step_mv peak_mv dip_mv settle_ns
.endc
.end
