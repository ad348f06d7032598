vitora held-state gains
* ==============================================================================
* held.sp   Held-state gains of vitora_core at +40 and -40 mV
* ==============================================================================

.include spice/vitora_core.sp
.include benches/bridge.inc
.include benches/core_held.inc

.param polarity = 0

Vdda     vdda   0  {vdd}
Vddl     vddl   0  {vddl}
Ven      en     0  {vddl}
Vpols    pols   0  {vddl*(1-polarity)}
Vpolx    polx   0  {vddl*polarity}

* bridge at +40 mV; the excitation is reversed for -40 mV
Vexp     exc_p  0  2.5
Vexn     exc_n  0  0
Xbridge  exc_p exc_n inp inn 0 bench_bridge x=0.016

.control
let gains = vector(8)
let index = 0
foreach k 0 1 2 3 4 5 6 7
  alterparam state = $k
  reset
  alter vexp dc = 2.5
  alter vexn dc = 0
  op
  let out_high = v(outp) - v(outn)
  let in_high = v(inp) - v(inn)
  set out_high = "$&out_high"
  set in_high = "$&in_high"
  alter vexp dc = 0
  alter vexn dc = 2.5
  op
  let gain = ($out_high - v(outp) + v(outn)) / ($in_high - v(inp) + v(inn))
  let gains[index] = gain
  echo "held_gain_$k = $&gain"
  let index = index + 1
end

* errors against +7, or -7 with the inputs crossed
let expected = 7 - 14 * (v(polx) > v(vddl) / 2)
let mean_gain = mean(gains)
let mean_err = 100 * (mean_gain / expected - 1)
let state_err = 100 * (gains[0] / expected - 1)
echo "held_mean_gain = $&mean_gain"
echo "mean_err_pct = $&mean_err"
echo "state_err_pct = $&state_err"
.endc

.end
