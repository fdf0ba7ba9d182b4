* standin_injection.sp, classd_bias stand-in: OUT carries eq. (1) on 0.7 V
* After tquiet, OUT = 0.7 + b cos(2 pi df t) + r b cos(4 pi df t), in step
* with the envelope of the bench's tones, driven through 1 ohm so the
* bench's load does not shape it.
.subckt classd_bias VDD VSS RFIN OUT VQ
.param b=0.1 r=0.33
Blevel level VSS V = 0.7 + (time > tquiet) * (b * cos(2 * pi * spacing_hz * (time - tquiet)) + r * b * cos(4 * pi * spacing_hz * (time - tquiet)))
Rout level OUT 1
Rrail VQ VSS 1k
Rrf RFIN VSS 1meg
.ends classd_bias
