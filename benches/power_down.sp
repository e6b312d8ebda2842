Gadmora power-down: supply current and outputs with EN low
* ============================================================================
* power_down.sp            Supply current after EN falls
* ============================================================================
.param c1 = 10p
.param tramp = 2u
.param cpar = 1e-18
.include $ROOT/benches/harness.sp
.options reltol=1e-4

* EN follows the supply, then falls at 60 us; the harness's 10k pull-up
* current is taken out of the supply current below
VENL     enl   0     pwl(0 0 {tramp} {vdd} 60u {vdd} 60.02u 0)
RENL     enl   en    100

.control
save v(vmix) v(vdd) v(en) v(sns_drv) v(sns_out) i(vsup)
tran 10n 120u 0 50n
let iconv = -i(vsup) - (v(vdd) - v(en))/10k
meas tran ion avg iconv from=40u to=60u
meas tran ioff avg iconv from=100u to=120u
meas tran vmix_off avg v(vmix) from=100u to=120u
meas tran vmix_off_max max v(vmix) from=100u to=120u
let idd_on_ua = 1e6*ion
let idd_off_ua = 1e6*ioff
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "vmix_off_v = $&vmix_off"
echo "vmix_off_max_v = $&vmix_off_max"
.endc
.end
