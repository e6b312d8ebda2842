Gadmora zero: ratio error at C1 = C2 = 10 pF
* ============================================================================
* zero.sp                  Zero error at C1 = C2, with mismatch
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
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.txt vmix va
.endc
.end
