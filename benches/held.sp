vitora held-state gains
* ==============================================================================
* held.sp   Held-state gains of vitora_core at +40 and -40 mV
* ==============================================================================

.include spice/vitora_core.sp
.include benches/bridge.inc
.include benches/core_held.inc

.param polarity = 0

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

* Supplies ramp from zero and the run starts without an operating point,
* because the switch-driver latches defeat the DC solver under mismatch.
Vdda     vdda   0  pwl(0 0 1u {vdd})
Vddl     vddl   0  pwl(0 0 1u {vddl})
Ven      en     0  pwl(0 0 1u {vddl})
Vpols    pols   0  pwl(0 0 1u {vddl*(1-polarity)})
Vpolx    polx   0  pwl(0 0 1u {vddl*polarity})

* held state k from tfirst + k thold, for thold
.param tfirst = 12u
.param thold  = 16u
Vs0      s0  0  pulse(0 {vddl} {tfirst+0*thold} 2n 2n {thold-2n} {8*thold})
Vs1      s1  0  pulse(0 {vddl} {tfirst+1*thold} 2n 2n {thold-2n} {8*thold})
Vs2      s2  0  pulse(0 {vddl} {tfirst+2*thold} 2n 2n {thold-2n} {8*thold})
Vs3      s3  0  pulse(0 {vddl} {tfirst+3*thold} 2n 2n {thold-2n} {8*thold})
Vs4      s4  0  pulse(0 {vddl} {tfirst+4*thold} 2n 2n {thold-2n} {8*thold})
Vs5      s5  0  pulse(0 {vddl} {tfirst+5*thold} 2n 2n {thold-2n} {8*thold})
Vs6      s6  0  pulse(0 {vddl} {tfirst+6*thold} 2n 2n {thold-2n} {8*thold})
Vs7      s7  0  pulse(0 {vddl} {tfirst+7*thold} 2n 2n {thold-2n} {8*thold})

* ------------------------------------------------------------------------------
* Bridge
* ------------------------------------------------------------------------------

* +40 mV in the first half of each held state, -40 mV in the second
Vexp     exc_p  0  pulse(2.5 0 {tfirst+thold/2} 200n 200n {thold/2-200n} {thold})
Vexn     exc_n  0  pulse(0 2.5 {tfirst+thold/2} 200n 200n {thold/2-200n} {thold})
Xbridge  exc_p exc_n inp inn 0 bench_bridge x=0.016

.tran 1u 141u 0 1u uic

.control
run
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata held.data vo vi
.endc

.end
