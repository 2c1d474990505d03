* Broken loop with two RC poles and buffered gain, a known phase margin
* T = -v(ret)/v(test) = a0 / ((1 + s r1 c1) (1 + s r2 c2)), poles at 1 kHz and 1.6 MHz
.param a0=1000 r1=1k c1=159.1549n r2=1k c2=99.47184p
vt test 0 dc 0 ac 1
egain a 0 test 0 {-a0}
r1 a b {r1}
c1 b 0 {c1}
ebuffer c 0 b 0 1
r2 c ret {r2}
c2 ret 0 {c2}
.control
set wr_singlescale
set wr_vecnames
ac dec 50 10 100meg
wrdata two_pole_loop.txt v(ret) v(test)
quit
.endc
.end
