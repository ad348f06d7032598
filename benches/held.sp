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
* because the switch-driver latches defeat the DC solver under mismatch. en
* rises once both supplies are up, as the pin table requires.
Vdda     vdda   0  pwl(0 0 1u {vdd})
Vddl     vddl   0  pwl(0 0 1u {vddl})
Ven      en     0  pwl(0 0 1.5u 0 1.502u {vddl})
Vpols    pols   0  pwl(0 0 1u {vddl*(1-polarity)})
Vpolx    polx   0  pwl(0 0 1u {vddl*polarity})

* State 0 is closed from time zero, as after reset, and held until the bias
* has started; state k then follows from tfirst + k thold.
.param tfirst = 6u
.param thold  = 12u
.param tedge  = 2n
Vs0      s0  0  pwl(0 0 1u {vddl} {tfirst+thold} {vddl} {tfirst+thold+tedge} 0)
Vs1      s1  0  pulse(0 {vddl} {tfirst+1*thold} {tedge} {tedge} {thold-tedge} {8*thold})
Vs2      s2  0  pulse(0 {vddl} {tfirst+2*thold} {tedge} {tedge} {thold-tedge} {8*thold})
Vs3      s3  0  pulse(0 {vddl} {tfirst+3*thold} {tedge} {tedge} {thold-tedge} {8*thold})
Vs4      s4  0  pulse(0 {vddl} {tfirst+4*thold} {tedge} {tedge} {thold-tedge} {8*thold})
Vs5      s5  0  pulse(0 {vddl} {tfirst+5*thold} {tedge} {tedge} {thold-tedge} {8*thold})
Vs6      s6  0  pulse(0 {vddl} {tfirst+6*thold} {tedge} {tedge} {thold-tedge} {8*thold})
Vs7      s7  0  pulse(0 {vddl} {tfirst+7*thold} {tedge} {tedge} {thold-tedge} {8*thold})

* ------------------------------------------------------------------------------
* Bridge
* ------------------------------------------------------------------------------

* The excitation reverses at the middle of each held state only, so state k
* holds +40 then -40 mV for even k and -40 then +40 mV for odd k. Each state
* change then happens at a steady input, alternately -40 and +40 mV, and
* shows its own error area.
.param trev = {tfirst+thold/2}
Vexp     exc_p  0  pwl(0 0 1u 2.5 {trev} 2.5 {trev+200n} 0 {trev+thold} 0
+                      {trev+thold+200n} 2.5 {trev+2*thold} 2.5) r={trev}
Vexn     exc_n  0  pwl(0 0 {trev} 0 {trev+200n} 2.5 {trev+thold} 2.5
+                      {trev+thold+200n} 0 {trev+2*thold} 0) r={trev}
Xbridge  exc_p exc_n inp inn 0 bench_bridge x=0.016

.option klu
.tran 1u {tfirst+8*thold+0.1u} 0 1u uic

.control
run
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata held.data vo vi
.endc

.end
