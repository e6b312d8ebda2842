Gadmora power-down and restart: supply current with EN low, then EN high again
* ============================================================================
* power_down.sp            Power-down current and restart from EN
* ============================================================================
.param c1 = 10p
.param tramp = 2u
.param cpar = 1e-18
.include $ROOT/benches/harness.sp
.options reltol=1e-5

* EN follows the supply, is low from 40 to 80 us, then high again. The source
* drives EN through 100 Ohm against the harness's 10k pull-up, whose current is
* taken out of the supply current below.
VENL     enl   0     pwl(0 0 {tramp} {vdd} 40u {vdd} 40.02u 0 80u 0 80.02u {vdd})
RENL     enl   en    100

.control
save v(vmix) v(vdd) v(en) i(vsup)
tran 2n 200u 0 20n
let iconv = -i(vsup) - (v(vdd) - v(en))/10k
let vmix = v(vmix)
let en = v(en)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata power_down.txt vmix en iconv
.endc
.end
