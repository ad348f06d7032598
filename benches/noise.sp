vitora input-referred noise of vitora_core in a held state
* ==============================================================================
* noise.sp   Small-signal noise of vitora_core in a held state
* ==============================================================================

.include spice/vitora_core.sp
.include benches/bridge.inc
.include benches/core_held.inc

.param state     = 0
.param imbalance = 0

* ------------------------------------------------------------------------------
* Supplies and held state
* ------------------------------------------------------------------------------

Vdda     vdda   0  {vdd}
Vddl     vddl   0  {vddl}
Ven      en     0  {vddl}
Vpols    pols   0  {vddl}
Vpolx    polx   0  0

Vs0      s0  0  {vddl*(state==0)}
Vs1      s1  0  {vddl*(state==1)}
Vs2      s2  0  {vddl*(state==2)}
Vs3      s3  0  {vddl*(state==3)}
Vs4      s4  0  {vddl*(state==4)}
Vs5      s5  0  {vddl*(state==5)}
Vs6      s6  0  {vddl*(state==6)}
Vs7      s7  0  {vddl*(state==7)}

* ------------------------------------------------------------------------------
* Bridge and input reference
* ------------------------------------------------------------------------------

* The noise is referred to a source in series with the positive sense wire,
* so the bridge's own noise is counted as source noise at the input.
Vexp     exc_p  0  2.5
Xbridge  exc_p 0 bridge_p inn 0 bench_bridge x={imbalance}
Vin      bridge_p  inp  dc 0 ac 1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* The constant-gm bias also has a solution with no current. The nodeset
* starts the solver at the running point, and the script checks the bias,
* the ring state and the output level before it reads any noise.
.nodeset v(xdut.xbias.ngate)=0.9 v(xdut.xbias.pgate)={vdd-1.25}
.nodeset v(xdut.bias_en)={vdd} v(xdut.bias_enb)=0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* KLU is left off, because it breaks .noise.
.control
set noaskquit
op
let idd_ua   = -i(vdda) * 1e6
let bias_v   = v(xdut.xbias.nsrc)
let out_mv   = (v(outp) - v(outn)) * 1e3
let out_cm_v = (v(outp) + v(outn)) / 2
echo "idd_ua = $&idd_ua"
echo "bias_nsrc_v = $&bias_v"
echo "out_mv = $&out_mv"
echo "out_cm_v = $&out_cm_v"
foreach gate f1_g0 f1_g1 f1_g2 f1_g3 f1_g4 f1_g5 f1_g6 f1_g7
+            sp_g0 sp_g1 sp_g2 sp_g3 sp_g4 sp_g5 sp_g6 sp_g7
+            s1_g0 s1_g1 s1_g2 s1_g3 s1_g4 s1_g5 s1_g6 s1_g7
+            s2_g0 s2_g1 s2_g2 s2_g3 s2_g4 s2_g5 s2_g6 s2_g7
+            f2_g0 f2_g1 f2_g2 f2_g3 f2_g4 f2_g5 f2_g6 f2_g7
+            sn_g0 sn_g1 sn_g2 sn_g3 sn_g4 sn_g5 sn_g6 sn_g7
  let level = v(xdut.$gate)
  echo "gate_$gate = $&level"
end
noise v(outp, outn) vin dec 10 0.1 1k 1
setplot noise1
print inoise_spectrum onoise_spectrum
setplot noise2
print all
.endc

.end
