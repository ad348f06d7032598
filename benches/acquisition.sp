vitora acquisition by the converter's sampling load
* ==============================================================================
* acquisition.sp   Converter sampling load on a held state
* ==============================================================================

.include spice/vitora_core.sp
.include benches/bridge.inc

* ------------------------------------------------------------------------------
* Converter sampling load
* ------------------------------------------------------------------------------

* Before each acquisition the capacitor is precharged from the other output,
* so it starts at the level of the other input polarity.
.subckt converter_load out other sample sample_g sample_b precharge_g precharge_b vdda vss
XMSN   out    sample_g     sample  vss   sg13_hv_nmos w=4u l=0.45u   ; 0.5 to 0.8 kohm at slow, 1.6 ns with 2 pF
XMSP   out    sample_b     sample  vdda  sg13_hv_pmos w=8u l=0.4u    ; twice nmos, flat across 1.0 to 1.5 V
XMPN   other  precharge_g  sample  vss   sg13_hv_nmos w=4u l=0.45u   ; as the sampling switch
XMPP   other  precharge_b  sample  vdda  sg13_hv_pmos w=8u l=0.4u
XCS    sample vss  cap_cmim  w=36.5u  l=36.5u                        ; 2 pF
.ends converter_load

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

* Supplies ramp from zero and the run starts without an operating point, as
* in the held-state transient.
Vdda     vdda   0  pwl(0 0 1u {vdd})
Vddl     vddl   0  pwl(0 0 1u {vddl})
Ven      en     0  pwl(0 0 1.5u 0 1.502u {vddl})
Vpols    pols   0  pwl(0 0 1u {vddl})
Vpolx    polx   0  0

* state 0 held from time zero
Vs0      s0     0  pwl(0 0 1u {vddl})

* ------------------------------------------------------------------------------
* Sampling clock
* ------------------------------------------------------------------------------

* Acquisition k closes the sampling switches at tfirst + k tcycle and holds
* them for tsample. The precharge switches close gap after the sampling
* switches open, and their opening edge starts at topen, gap and an edge ahead
* of the next acquisition. tsample is long, so that the end of each
* acquisition is a settled sample and not the value at the 5 us limit.
.param acquisitions = 3
.param tfirst  = 8u
.param tsample = 10u
.param tcycle  = 14u
.param gap     = 50n
.param tedge   = 2n
.param topen   = {tfirst-gap-tedge}

Vsg      sg_src  0  pwl(0 0 {tfirst} 0 {tfirst+tedge} {vdd} {tfirst+tsample} {vdd}
+                       {tfirst+tsample+tedge} 0 {tfirst+tcycle} 0) r={tfirst}
Vsb      sb_src  0  pwl(0 0 1u {vdd} {tfirst} {vdd} {tfirst+tedge} 0 {tfirst+tsample} 0
+                       {tfirst+tsample+tedge} {vdd} {tfirst+tcycle} {vdd}) r={tfirst}
Vpg      pg_src  0  pwl(0 0 1u {vdd} {topen} {vdd} {topen+tedge} 0 {topen+tsample+2*gap} 0
+                       {topen+tsample+2*gap+tedge} {vdd} {topen+tcycle} {vdd}) r={topen}
Vpb      pb_src  0  pwl(0 0 {topen} 0 {topen+tedge} {vdd} {topen+tsample+2*gap} {vdd}
+                       {topen+tsample+2*gap+tedge} 0 {topen+tcycle} 0) r={topen}

* clock generator's source impedance, 1 kohm
XRsg     sg_src  sg  0  rppd  w=1u  l=3.9u
XRsb     sb_src  sb  0  rppd  w=1u  l=3.9u
XRpg     pg_src  pg  0  rppd  w=1u  l=3.9u
XRpb     pb_src  pb  0  rppd  w=1u  l=3.9u

* ------------------------------------------------------------------------------
* Bridge and core
* ------------------------------------------------------------------------------

Vexp     exc_p  0  pwl(0 0 1u 2.5)
Vexn     exc_n  0  0
Xbridge  exc_p exc_n inp inn 0 bench_bridge x=0.016

* In state 0 the lines close f1 and sp at node 0, s1 at node 3, s2 at node 4,
* and f2 and sn at node 7.
Xdut     inp inn outp outn en pols polx
+ s0 0  0  0  0  0  0  0
+ s0 0  0  0  0  0  0  0
+ 0  0  0  s0 0  0  0  0
+ 0  0  0  0  s0 0  0  0
+ 0  0  0  0  0  0  0  s0
+ 0  0  0  0  0  0  0  s0
+ vdda vddl 0 vitora_core

* the sampling network is the only load on the outputs
Xloadp   outp outn sample_p sg sb pg pb vdda 0 converter_load
Xloadn   outn outp sample_n sg sb pg pb vdda 0 converter_load

* The maximum step is a tenth of the loop's time constant. With the solver's
* own steps of up to 1 us the settling tail was a numerical one, and the
* acquisition time read 3.2 us at typical against 1.54 us with 20 ns steps.
.param tmax = 25n

.option klu
.tran 1u {tfirst+(acquisitions-1)*tcycle+tsample} 0 {tmax} uic

.control
save v(sample_p) v(sample_n) v(inp) v(inn)
run
let vs = v(sample_p) - v(sample_n)
let vi = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata acquisition.data vs vi
.endc

.end
