Gadmora startup: from a 10 us supply ramp to the first settled output period
* ============================================================================
* startup.sp               Start-up from a 10 us supply ramp, no .ic
* ============================================================================
.param c1 = 10p
.param tramp = 10u
.param cpar = 1e-18
.include $ROOT/benches/harness.sp
.options reltol=1e-5

.control
save v(vmix)
tran 2n 130u 0 20n
let vmix = v(vmix)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.txt vmix
.endc
.end
