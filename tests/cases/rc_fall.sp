RC fall of 1 kohm and 10 pF, for the 90 % to 10 % measurement
R1 out 0 1k
C1 out 0 10p
.ic v(out)=1
.tran 10p 200n uic
.control
run
meas tran t90 when v(out)=0.9 fall=1
meas tran t10 when v(out)=0.1 fall=1
let t90_10_ns = (t10 - t90) * 1e9
print t90_10_ns
.endc
.end
