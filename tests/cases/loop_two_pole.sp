loop_two_pole.sp, ideal two-pole loop broken by double injection
* A VCCS into R1 C1 makes the first pole. A unity buffer drives the load RL CL
* through RS, so the break at x is loaded from both sides. The element values
* come from values.sp, which the test writes next to the deck.
.include values.sp
.param inj=0
Gin 0 n1 0 x {gm}
R1 n1 0 {r1}
C1 n1 0 {c1}
E2 n2 0 n1 0 1
Rs n2 y {rs}
Vlg x y dc 0 ac {1-inj}
Ilg 0 x dc 0 ac {inj}
RL x 0 {rl}
CL x 0 {cl}
.control
* voltage injection
alterparam inj=0
reset
ac dec 50 1 1e10
let tv = -v(y)/v(x)
wrdata tv.txt tv
* current injection
alterparam inj=1
reset
ac dec 50 1 1e10
let ti = i(vlg)/(1 - i(vlg))
wrdata ti.txt ti
.endc
.end
