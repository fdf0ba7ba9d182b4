* standin_supply_follower.sp, classd_bias stand-in: OUT is half of VDD plus 0.1 V
* With no injection, B without ripple is zero, and 20 mV of ripple on VDD
* lifts OUT's peak 10 mV over its mean.
.subckt classd_bias VDD VSS RFIN OUT VQ
Elevel level VSS VDD VSS 0.5
Vlift half level 0.1
Rout half OUT 0.01
Rrail VQ VSS 1k
Rrf RFIN VSS 1meg
.ends classd_bias
