* standin_rc_fall.sp, classd_bias stand-in: OUT steps up during the drive
* OUT is a 0.2 V step above 0.7 V while the bench drives, reached through
* rout into the bench's load, so it rises and falls as an RC.
.subckt classd_bias VDD VSS RFIN OUT VQ
.param rout=1k
Blevel level VSS V = 0.7 + 0.2 * (time > tquiet) * (time < tstop)
Rout level OUT {rout}
Rrail VQ VSS 1k
Rrf RFIN VSS 1meg
.ends classd_bias
