* RC low pass, 1 kOhm and 1 nF, for the wrdata reader
v1 in 0 dc 0 ac 1 pulse 0 1 1u 1n 1n 10u 20u
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 2 1k 1meg
wrdata rc_ac.txt v(out) v(in)
unset wr_singlescale
wrdata rc_ac_multiscale.txt v(out) v(in)
set wr_singlescale
let ratio = -v(out)/v(in)
wrdata rc_ac_expressions.txt ratio mag(v(out)) v(out) - v(in)
tran 0.2u 3u
wrdata rc_tran.txt v(out) v(in)
quit
.endc
.end
