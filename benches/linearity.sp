vitora linearity of the averaged held-state transfer
* ==============================================================================
* linearity.sp   Held-state transfer of vitora_core over +-50 mV
* ==============================================================================

.include spice/vitora_core.sp
.include benches/bridge.inc
.include benches/core_held.inc

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdda     vdda   0  pwl(0 0 1u {vdd})
Vddl     vddl   0  pwl(0 0 1u {vddl})
Ven      en     0  pwl(0 0 1.5u 0 1.502u {vddl})
Vpols    pols   0  pwl(0 0 1u {vddl})
Vpolx    polx   0  0

* Each state starts with a longer step for the state change and the return
* to -50 mV. With 2 us steps the output still moved by up to 0.1 mV at the
* end of a level and the fit read 0.016 %, so each level lasts 5 us. The
* solver's points cluster at the edges, so longer levels cost little.
.param tfirst  = 6u
.param tsettle = 5u
.param tstep   = 5u
.param tedge   = 200n
.param tlevel  = {tfirst+tsettle}
.param tstate  = {tsettle+11*tstep}

* State 0 is closed from time zero, as after reset.
Vs0      s0  0  pwl(0 0 1u {vddl} {tfirst+tstate} {vddl} {tfirst+tstate+2n} 0)
Vs1      s1  0  pulse(0 {vddl} {tfirst+1*tstate} 2n 2n {tstate-2n} {8*tstate})
Vs2      s2  0  pulse(0 {vddl} {tfirst+2*tstate} 2n 2n {tstate-2n} {8*tstate})
Vs3      s3  0  pulse(0 {vddl} {tfirst+3*tstate} 2n 2n {tstate-2n} {8*tstate})
Vs4      s4  0  pulse(0 {vddl} {tfirst+4*tstate} 2n 2n {tstate-2n} {8*tstate})
Vs5      s5  0  pulse(0 {vddl} {tfirst+5*tstate} 2n 2n {tstate-2n} {8*tstate})
Vs6      s6  0  pulse(0 {vddl} {tfirst+6*tstate} 2n 2n {tstate-2n} {8*tstate})
Vs7      s7  0  pulse(0 {vddl} {tfirst+7*tstate} 2n 2n {tstate-2n} {8*tstate})

* ------------------------------------------------------------------------------
* Bridge
* ------------------------------------------------------------------------------

* An imbalance of 0.02 gives 20 mV per volt of excitation difference. The
* excitation steps from -2.5 to +2.5 V in 0.5 V steps about a constant
* 1.25 V, so the input goes from -50 to +50 mV in 10 mV steps at a constant
* common mode.
Vexp     exc_p  0  pwl(
+ 0 0  1u 0  {tfirst} 0  {tlevel+1*tstep} 0  {tlevel+1*tstep+tedge} 0.25
+ {tlevel+2*tstep} 0.25  {tlevel+2*tstep+tedge} 0.5  {tlevel+3*tstep} 0.5  {tlevel+3*tstep+tedge} 0.75
+ {tlevel+4*tstep} 0.75  {tlevel+4*tstep+tedge} 1  {tlevel+5*tstep} 1  {tlevel+5*tstep+tedge} 1.25
+ {tlevel+6*tstep} 1.25  {tlevel+6*tstep+tedge} 1.5  {tlevel+7*tstep} 1.5  {tlevel+7*tstep+tedge} 1.75
+ {tlevel+8*tstep} 1.75  {tlevel+8*tstep+tedge} 2  {tlevel+9*tstep} 2  {tlevel+9*tstep+tedge} 2.25
+ {tlevel+10*tstep} 2.25  {tlevel+10*tstep+tedge} 2.5  {tfirst+tstate-tedge} 2.5  {tfirst+tstate} 0
+ ) r={tfirst}
Vexn     exc_n  0  pwl(
+ 0 0  1u 2.5  {tfirst} 2.5  {tlevel+1*tstep} 2.5  {tlevel+1*tstep+tedge} 2.25
+ {tlevel+2*tstep} 2.25  {tlevel+2*tstep+tedge} 2  {tlevel+3*tstep} 2  {tlevel+3*tstep+tedge} 1.75
+ {tlevel+4*tstep} 1.75  {tlevel+4*tstep+tedge} 1.5  {tlevel+5*tstep} 1.5  {tlevel+5*tstep+tedge} 1.25
+ {tlevel+6*tstep} 1.25  {tlevel+6*tstep+tedge} 1  {tlevel+7*tstep} 1  {tlevel+7*tstep+tedge} 0.75
+ {tlevel+8*tstep} 0.75  {tlevel+8*tstep+tedge} 0.5  {tlevel+9*tstep} 0.5  {tlevel+9*tstep+tedge} 0.25
+ {tlevel+10*tstep} 0.25  {tlevel+10*tstep+tedge} 0  {tfirst+tstate-tedge} 0  {tfirst+tstate} 2.5
+ ) r={tfirst}
Xbridge  exc_p exc_n inp inn 0 bench_bridge x=0.02

.option klu
.tran 1u {tfirst+8*tstate+0.1u} 0 1u uic

.control
run
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata linearity.data vo vi
.endc

.end
