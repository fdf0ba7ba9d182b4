* standin_cosines.sp, classd_bias stand-in: OUT is a sum of two cosines
* After tquiet, OUT = 0.7 + a1 cos(2 pi df t) + a2 cos(4 pi df t), driven
* through 1 ohm so the bench's load does not shape it. The gates GS and G3
* that the bench reads never switch.
.subckt classd_bias VDD VSS RFIN OUT VQ
.param a1=0.09 a2=0.03
Blevel level VSS V = 0.7 + (time > tquiet) * (a1 * cos(2 * pi * spacing_hz * (time - tquiet)) + a2 * cos(4 * pi * spacing_hz * (time - tquiet)) - a1 - a2)
Rout level OUT 1
Rrail VQ VSS 1k
Rrf RFIN VSS 1meg
Rgs GS VSS 1k
Rg3 G3 VSS 1k
.ends classd_bias
