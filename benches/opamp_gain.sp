vitora_opamp DC gain into the differential load, fed from vitora_bias
* ==============================================================================
* opamp_gain.sp   Open-loop DC gain of the op-amp at three output currents
* ==============================================================================

.param vcm   = 1.25
.param swing = 0.175

* ------------------------------------------------------------------------------
* Bench parts
* ------------------------------------------------------------------------------

* Op-amp closed as a follower through an injection source at inn, so the
* loop gain equals the open-loop gain, with 8.75 kohm to vcm.
.subckt openloop inp out inn ibias vdda vss
XA    inp inn out ibias vdda vss vitora_opamp
VINJ  inn out dc 0 ac 1
XRL   out load vss rppd w=1u l=33.6u
VLD   load vss {vcm}
.ends openloop

* ------------------------------------------------------------------------------
* Supplies and cases
* ------------------------------------------------------------------------------

VDD   vdda 0 {vdd}

* Both references from one vitora_bias, the third case from a second. The
* enable driver holds en at vdda and enb at vss while the IP runs.
XB1   vdda 0 ibl  ibh   vdda 0 vitora_bias
XB2   vdda 0 ibz  spare vdda 0 vitora_bias
XLD   spare spare vdda vdda sg13_hv_pmos w=5u l=2u m=2

* -20, 0 and +20 uA output current
VIL   inl 0 {vcm-swing}
VIZ   inz 0 {vcm}
VIH   inh 0 {vcm+swing}
XOL   inl outl innl ibl vdda 0 openloop
XOZ   inz outz innz ibz vdda 0 openloop
XOH   inh outh innh ibh vdda 0 openloop

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set noaskquit
ac dec 10 1 10
let gain_l = db(-v(outl)[0]/v(innl)[0])
let gain_z = db(-v(outz)[0]/v(innz)[0])
let gain_h = db(-v(outh)[0]/v(innh)[0])
let worst = min(min(real(gain_l), real(gain_z)), real(gain_h))
echo "open loop at -20, 0, +20 uA: $&gain_l, $&gain_z, $&gain_h dB"
echo "dc_gain_db = $&worst"
.endc
.end
