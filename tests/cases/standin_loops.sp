* standin_loops.sp, classd_bias stand-in: two loops, each cut at an nfet gate
.subckt classd_bias VDD VSS RFIN OUT VQ
.param gm1=50u r1=100k c1=20p rd1=20k cd1=0.4p gm2=20u r2=100k c2=5p rd2=30k cd2=2p
* loop through pc: a transconductor into R1 C1 drives the gate of XM1,
* whose drain current returns through RD1 CD1
Vref1 ref1 VSS 1.0
Vbias1 bias1 VSS 0.7
Gdrive1 VSS pc fb1 ref1 {gm1}
R1 pc bias1 {r1}
C1 pc VSS {c1}
XM1 fb1 pc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
RD1 VDD fb1 {rd1}
CD1 fb1 VSS {cd1}
* the same through pg
Vref2 ref2 VSS 1.0
Vbias2 bias2 VSS 0.7
Gdrive2 VSS pg fb2 ref2 {gm2}
R2 pg bias2 {r2}
C2 pg VSS {c2}
XM2 fb2 pg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
RD2 VDD fb2 {rd2}
CD2 fb2 VSS {cd2}
* the other ports, OUT at rest on VQ
Rx X VSS 1meg
Rrail VQ VSS 1k
Rout OUT VQ 1
Rrf RFIN VSS 1meg
.ends classd_bias
