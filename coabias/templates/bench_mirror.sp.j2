mirror ratio of the 8:1 pairs, written by coabias from bench_mirror.sp.j2
* The unit finger B is diode connected and fed with IREF; the drain of the
* eight A fingers is held at the diode voltage by a follower.

Vsupply vdd 0 {vdd}

* nfet pair
Irefn vdd dbn {{ iref }}
Xnpair dan dbn dbn dbn 0 0 {{ nfet_pair }}
Efollown dafn 0 dbn 0 1
Vsensen dafn dan 0

* pfet pair
Irefp dbp 0 {{ iref }}
Xppair dap dbp dbp dbp vdd vdd {{ pfet_pair }}
Efollowp dafp 0 dbp 0 1
Vsensep dap dafp 0

.control
op
let ratio_n = i(vsensen) / {{ iref }}
let ratio_p = i(vsensep) / {{ iref }}
print ratio_n ratio_p
.endc
.end
