Gadmora baseline: loop frequency and supply current at C1 = C2 = 10 pF
* ============================================================================
* baseline.sp              Loop frequency and supply current at C1 = C2
* ============================================================================
.param c1 = 10p
.param tramp = 2u
.param cpar = 1e-18
.include $ROOT/benches/harness.sp
.csparam tstop = {4.5*4*62.5k*80p + 10u}
.options reltol=1e-5

.control
save v(vmix) v(xdut.va) i(vsup)
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
let isup = i(vsup)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.txt vmix va isup
.endc
.end
