* standin_settle.sp, classd_bias stand-in: OUT settles to 0.45 VDD through an RC
.subckt classd_bias VDD VSS RFIN OUT VQ
.param tau=1u
Elevel level VSS VDD VSS 0.45
Rsettle level OUT {tau / 20p}
Rrail VQ VSS 1k
Rrf RFIN VSS 1meg
.ends classd_bias
