resistor and capacitor primitives at their working points, written by coabias from bench_passives.sp.j2
{{ header }}
* RL with 0.2 V across it, above a 0.70 V rail
Vrltop rltop 0 0.9
Vrlbottom rlbottom 0 0.7
Xrl rltop rlbottom 0 {{ resistor }}

* VQ0 divider from a 0.8 V replica level
Vdivider divtop 0 0.8
Xdivider divtop divmid 0 0 {{ divider }}

* gate plates at 0.70 V against the grounded bulk plate
Vcap capplate 0 dc 0.7 ac 1
Xcap capplate 0 {{ capacitor }}
Vrail railplate 0 dc 0.7 ac 1
Xrail railplate 0 {{ rail_capacitor }}

.control
op
let rl_ohm = 0.2 / abs(i(vrltop))
let div_ratio = v(divmid) / 0.8
print rl_ohm div_ratio
ac lin 1 {{ frequency }} {{ frequency }}
let cap_pf = abs(imag(i(vcap))) / (2 * pi * {{ frequency }}) * 1e12
let rail_cap_pf = abs(imag(i(vrail))) / (2 * pi * {{ frequency }}) * 1e12
print cap_pf rail_cap_pf
.endc
.end
