* standin_settle.sp, classd_bias stand-in: OUT settles to 0.45 VDD through an RC;
* the rail VQ sits 2 mV above the node vq0f that the dc bench reads
.subckt classd_bias VDD VSS RFIN OUT VQ
.param tau=1u
Elevel level VSS VDD VSS 0.45
Rsettle level OUT {tau / 20p}
Rrail VQ VSS 1k
Voffset VQ vq0f 2m
Rrf RFIN VSS 1meg
.ends classd_bias
