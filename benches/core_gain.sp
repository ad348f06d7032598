vitora_core held-state gain at +40 and -40 mV
* ==============================================================================
* core_gain.sp   Held-state gain of the assembled core alone
* ==============================================================================

.include benches/bridge.inc
.include benches/core_held.inc

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

* Supplies ramp from zero with no operating point, as in the held bench, and
* en rises once both are up. State 0 is held throughout at straight polarity.
Vdda     vdda   0  pwl(0 0 1u {vdd})
Vddl     vddl   0  pwl(0 0 1u {vddl})
Ven      en     0  pwl(0 0 1.5u 0 1.502u {vddl})
Vpols    pols   0  pwl(0 0 1u {vddl})
Vpolx    polx   0  0
Vs0      s0     0  pwl(0 0 1u {vddl})
Vs1      s1     0  0
Vs2      s2     0  0
Vs3      s3     0  0
Vs4      s4     0  0
Vs5      s5     0  0
Vs6      s6     0  0
Vs7      s7     0  0

* ------------------------------------------------------------------------------
* Bridge
* ------------------------------------------------------------------------------

* +40 mV until trev, then -40 mV. Each window averages the last 2 us before
* the reversal and before the end.
.param trev = 12u
Vexp     exc_p  0  pwl(0 0 1u 2.5 {trev} 2.5 {trev+200n} 0)
Vexn     exc_n  0  pwl(0 0 {trev} 0 {trev+200n} 2.5)
Xbridge  exc_p exc_n inp inn 0 bench_bridge x=0.016

.option klu
.tran 0.5u {2*trev} 0 0.5u uic

.control
run
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
meas tran vo_pos avg vo from=10u to=12u
meas tran vi_pos avg vi from=10u to=12u
meas tran vo_neg avg vo from=22u to=24u
meas tran vi_neg avg vi from=22u to=24u
let gain = (vo_pos - vo_neg) / (vi_pos - vi_neg)
let gain_error_pct = 100 * (gain / 7 - 1)
print gain gain_error_pct
.endc

.end
