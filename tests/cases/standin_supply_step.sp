* standin_supply_step.sp, classd_bias stand-in: VQ follows VDD through an RC
* VQ is 0.70 V at 1.35 V and rises by a tenth of VDD's rise, settling with a
* 2 us time constant. OUT is VQ while X is high and 0.2 V above it while X is
* held under 0.6 V.
.subckt classd_bias VDD VSS RFIN OUT VQ
Erise rise VSS VDD VSS 0.1
Vbase base rise 0.565
Rslow base VQ 2k
Cslow VQ VSS 1n
Rpull X VDD 100k
Binject OUT VSS V = v(VQ) + (v(X) < 0.6 ? 0.2 : 0)
Rrf RFIN VSS 1meg
.ends classd_bias
