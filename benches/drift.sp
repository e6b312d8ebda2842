Gadmora drift: zero error at C1 = C2 at -20 C and 85 C
* ============================================================================
* drift.sp                 Zero drift from -20 C to 85 C
* ============================================================================
.param c1 = 10p
.param tramp = 2u
.param cpar = 1e-18
.include $ROOT/benches/harness.sp
.param tloop = {4*62.5k*(9*(20p - c1) - c1)}
.csparam tstop = {4.5*tloop + 10u}
.options reltol=1e-5

.control
save v(vmix) v(xdut.va)
set wr_singlescale
set wr_vecnames
option numdgt=12

* cold end: no reset, which would restore the corner's .temp
option temp = -20
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
wrdata loop_cold.txt vmix va

* hot end
option temp = 85
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
wrdata loop_hot.txt vmix va
.endc
.end
