* ---------------------------------------------------------------------------
* driver.sp.j2    bench cascode driver, CS and CG with an ideal load
* ---------------------------------------------------------------------------
* A bench element only: the coupling, choke, tank and load are ideal.

* cascode pair, CG gate on the supply
.subckt cascode_core gate drain supply
XCS mid gate 0 0 sky130_fd_pr__nfet_01v8_lvt w={{ driver.cs_w }} l={{ driver.cs_l }} m={{ driver.cs_m }}
XCG drain supply mid 0 sky130_fd_pr__nfet_01v8 w={{ driver.cg_w }} l={{ driver.cg_l }} m={{ driver.cg_m }}
.ends cascode_core

* The tones ride on the bias through an ideal series source, so BIAS
* carries the CS gate current as OUT of classd_bias would.
.subckt cascode_driver bias rf rfout supply
Ecouple gate bias rf 0 1
Xcore gate drain supply cascode_core
Ltank supply drain {{ driver.tank_l }}
Ctank drain 0 {{ driver.tank_c }}
Cblock drain rfout {{ driver.block_c }}
Rload rfout 0 {{ driver.load_ohm }}
.ends cascode_driver
