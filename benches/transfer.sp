Gadmora transfer: T1, T2 and the recovered ratio at one sensor value
* ============================================================================
* transfer.sp              Ratio error at C1 = {c1}, C2 = 20 pF - C1
* ============================================================================
.param tramp = 2u
.param cpar = 1e-18
.include $ROOT/benches/harness.sp
.param tloop = {4*62.5k*(9*(20p - c1) - c1)}
.param settle_loops = 4.5
.csparam tstop = {settle_loops*tloop + 10u}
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
