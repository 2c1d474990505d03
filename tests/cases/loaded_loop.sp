* Closed loop broken by series voltage and shunt current injection, with a load at the break point
* T = a0 / (1 + s r1 c1) / (1 + s r2 c2) * rin / (rin + r2 / (1 + s r2 c2))
.param a0=1000 r1=1k c1=159.1549n r2=10k c2=9.947184p rin=20k
egain a 0 in 0 {-a0}
r1 a b {r1}
c1 b 0 {c1}
ebuffer c 0 b 0 1
r2 c ret {r2}
c2 ret 0 {c2}
vreturn ret return 0
vseries inject return dc 0 ac 0
vforward inject in 0
ishunt 0 return dc 0 ac 0
rin in 0 {rin}
.control
set wr_singlescale
set wr_vecnames
reset
alter vseries acmag=1
ac dec 50 10 100meg
let voltage_ratio = -v(ret)/v(in)
reset
alter ishunt acmag=1
ac dec 50 10 100meg
let current_ratio = -i(vreturn)/i(vforward)
let ratio = (ac1.voltage_ratio*current_ratio-1)/(ac1.voltage_ratio+current_ratio+2)
wrdata loaded_loop.txt ratio
quit
.endc
.end
