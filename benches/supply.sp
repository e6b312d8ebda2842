Gadmora supply: T2/T1 at 0.9 and 1.1 times 1.8 V
* ============================================================================
* supply.sp                T2/T1 shift from 1.62 V to 1.98 V
* ============================================================================
.param c1 = 10p
.param tramp = 2u
.param cpar = 1e-18
.include $ROOT/benches/harness.sp
* the two loop periods measured start after 100 us, the start-up row's limit,
* at every C1
.param tloop = {4*62.5k*(9*(20p - c1) - c1)}
.csparam tstop = {100u + 2.5*tloop}
.options reltol=1e-5

.control
save v(vmix) v(xdut.va)
set wr_singlescale
set wr_vecnames
option numdgt=12

* 1.62 V
alterparam vdd = 1.62
reset
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
wrdata loop_low.txt vmix va

* 1.98 V
alterparam vdd = 1.98
reset
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
wrdata loop_high.txt vmix va
.endc
.end
