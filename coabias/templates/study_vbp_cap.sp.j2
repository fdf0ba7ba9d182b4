VBP capacitor candidates per unit, written by coabias from study_vbp_cap.sp.j2
{{ header }}
* One 10 x 10 um unit of each candidate with VDD - VBP = vsg. The source on
* VDD carries the AC, so its current is the unit's capacitance to VBP.
* low-Vt pfet in inversion, its well on VDD
Vinv vdd_inv 0 dc {vdd} ac 1
Vinvg vbp_inv 0 dc {vdd - vsg}
Xinv vdd_inv vbp_inv vdd_inv vdd_inv sky130_fd_pr__pfet_01v8_lvt w={{ w }} l={{ l }}
* pfet in accumulation, gate on VDD, its well on VBP
Vacc vdd_acc 0 dc {vdd} ac 1
Vaccg vbp_acc 0 dc {vdd - vsg}
Xacc vbp_acc vdd_acc vbp_acc vbp_acc sky130_fd_pr__pfet_01v8 w={{ w }} l={{ l }}
* low-Vt pfet in accumulation
Vlvt vdd_lvt 0 dc {vdd} ac 1
Vlvtg vbp_lvt 0 dc {vdd - vsg}
Xlvt vbp_lvt vdd_lvt vbp_lvt vbp_lvt sky130_fd_pr__pfet_01v8_lvt w={{ w }} l={{ l }}
* MIM capacitor of metal 3 and 4, the same area
Vmim vdd_mim 0 dc {vdd} ac 1
Vmimg vbp_mim 0 dc {vdd - vsg}
Xmim vdd_mim vbp_mim sky130_fd_pr__cap_mim_m3_1 w={{ w }} l={{ l }}
.control
ac lin 1 1e6 1e6
let inversion_lvt_pf = abs(imag(i(vinv))) / (2 * pi * 1e6) * 1e12
let accumulation_pf = abs(imag(i(vacc))) / (2 * pi * 1e6) * 1e12
let accumulation_lvt_pf = abs(imag(i(vlvt))) / (2 * pi * 1e6) * 1e12
let mim_pf = abs(imag(i(vmim))) / (2 * pi * 1e6) * 1e12
print inversion_lvt_pf accumulation_pf accumulation_lvt_pf mim_pf
.endc
.end
