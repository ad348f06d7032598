vitora linearity of the averaged held-state transfer
* ==============================================================================
* linearity.sp   Held-state DC sweeps of vitora_core over +-50 mV
* ==============================================================================

.include spice/vitora_core.sp
.include benches/bridge.inc
.include benches/core_held.inc

.param imbalance = 0
.param state     = 0

Vdda     vdda   0  {vdd}
Vddl     vddl   0  {vddl}
Ven      en     0  {vddl}
Vpols    pols   0  {vddl}
Vpolx    polx   0  0

* held state
Vs0      s0     0  {vddl*(state==0)}
Vs1      s1     0  {vddl*(state==1)}
Vs2      s2     0  {vddl*(state==2)}
Vs3      s3     0  {vddl*(state==3)}
Vs4      s4     0  {vddl*(state==4)}
Vs5      s5     0  {vddl*(state==5)}
Vs6      s6     0  {vddl*(state==6)}
Vs7      s7     0  {vddl*(state==7)}

* imbalance 0.004 is 10 mV at 2.5 V excitation. A figure lin_out_KP is
* state K, a single digit, at point P.
Vexp     exc_p  0  2.5
Vexn     exc_n  0  0
Xbridge  exc_p exc_n inp inn 0 bench_bridge x={imbalance}

.control
foreach k 0 1 2 3 4 5 6 7
  foreach point 0 1 2 3 4 5 6 7 8 9 10
    let x = 0.004 * $point - 0.02
    alterparam state = $k
    alterparam imbalance = $&x
    reset
    op
    let out = v(outp) - v(outn)
    let in = v(inp) - v(inn)
    echo "lin_out_$k$point = $&out"
    echo "lin_in_$k$point = $&in"
  end
end
.endc

.end
