* standin_poly.sp, classd_bias stand-in: OUT is VDD divided by a poly bar
.subckt classd_bias VDD VSS RFIN OUT VQ
XRbar VDD OUT VSS sky130_fd_pr__res_high_po_0p69 l=20
Rlower OUT VSS 10k
Rrail VQ VSS 1k
Vfollow VQ vq0f 0
Rrf RFIN VSS 1meg
.ends classd_bias
