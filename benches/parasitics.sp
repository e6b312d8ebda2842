Gadmora parasitics: T1 and T2 with and without 10 pF on each sensor node
* ============================================================================
* parasitics.sp            T1 and T2 shift with 10 pF per sensor node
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

* plain sensor
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
wrdata loop_plain.txt vmix va

* 10 pF on SNS_DRV, SNS_COM and SNS_OUT together
alterparam cpar_drv = 10p
alterparam cpar_com = 10p
alterparam cpar_out = 10p
reset
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
wrdata loop_loaded.txt vmix va

* 10 pF on one node at a time
alterparam cpar_com = 1e-18
alterparam cpar_out = 1e-18
reset
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
wrdata loop_drv.txt vmix va

alterparam cpar_drv = 1e-18
alterparam cpar_com = 10p
reset
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
wrdata loop_com.txt vmix va

alterparam cpar_com = 1e-18
alterparam cpar_out = 10p
reset
tran 2n $&tstop 0 20n
let vmix = v(vmix)
let va = v(xdut.va)
wrdata loop_out.txt vmix va
.endc
.end
