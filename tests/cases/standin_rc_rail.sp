* standin_rc_rail.sp, classd_bias stand-in: parallel R, L and C on the rail
* The tank peaks at R at its resonance, with a Q of 3 at 20 MHz; OUT goes to
* ground through 1 Mohm, apart from the rail.
.subckt classd_bias VDD VSS RFIN OUT VQ
.param rtank=40 ftank=20e6 ltank=106n
Rtank VQ VSS {rtank}
Ltank VQ VSS {ltank}
Ctank VQ VSS {1 / ((2 * 3.14159265 * ftank) ** 2 * ltank)}
Rbias VDD VQ 1meg
Rout OUT VSS 1meg
Rrf RFIN VSS 1meg
.ends classd_bias
