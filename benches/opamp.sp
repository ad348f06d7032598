vitora_opamp block testbench
* ==============================================================================
* opamp.sp   Op-amp gain, bandwidth, margin, current and slew
* ==============================================================================

.param vcm    = 1.25
.param swing  = 0.175

* ------------------------------------------------------------------------------
* Bench parts
* ------------------------------------------------------------------------------

* force or sense switch, both gates fully on
.subckt tgate a b vdda vss
XN    a vdda b vss  sg13_hv_nmos w=2u l=0.45u
XP    a vss  b vdda sg13_hv_pmos w=4u l=0.4u
.ends tgate

* ring unit, 20 kohm
.subckt unit a b vss
XR    a b vss rppd w=1u l=77.1u
.ends unit

* Op-amp with the differential load of 8.75 kohm to vcm, closed as a follower
* through an injection source at inn so the loop gain equals the open-loop gain.
.subckt openloop inp out inn ibias vdda vss
XA    inp inn out ibias vdda vss vitora_opamp
VINJ  inn out dc 0 ac 1
XRL   out load vss rppd w=1u l=33.6u
VLD   load vss {vcm}
.ends openloop

* Follower on its force switch, the ring seen from the forced node (p unit and
* the other seven units to the opposite output) and 2 pF behind a sense switch.
* inn senses the ring through m in parallel with q+n, whose far ends both follow
* the common mode, and a sense switch. The loop is closed outside, from sense
* to inn.
.subckt follower inp out inn sense vfix ibias vdda vss
XA    inp inn out ibias vdda vss vitora_opamp
XF    out node vdda vss tgate
XP    node vfix vss unit
XR1   node r1 vss unit
XR2   r1   r2 vss unit
XR3   r2   r3 vss unit
XR4   r3   r4 vss unit
XR5   r4   r5 vss unit
XR6   r5   r6 vss unit
XR7   r6   vfix vss unit
XM1   node m1 vss unit
XM2   m1   m2 vss unit
XM3   m2   tap vss unit
XN1   node n1 vss unit
XN2   n1   n2 vss unit
XN3   n2   n3 vss unit
XN4   n3   tap vss unit
XSO   node hold vdda vss tgate
XCL   hold vss cap_cmim w=36.5u l=36.5u
XSI   tap sense vdda vss tgate
.ends follower

* Inverting unity gain around vcm on two ring units, for the gain at the ends
* of the output range. inp is held, so the gain is out over inn.
.subckt inverter vin out inn ibias vdda vss
XA    ref inn out ibias vdda vss vitora_opamp
VREF  ref vss {vcm}
XRI   vin inn vss unit
XRF   out inn vss unit
.ends inverter

* ------------------------------------------------------------------------------
* Supplies and cases
* ------------------------------------------------------------------------------

VDD   vdda 0 {vdd}
VDDI  vddi 0 {vdd}

* Every op-amp takes its reference from one output of a vitora_bias. The
* enable driver holds en at vdda and enb at vss while the IP runs.
XBO   vdda 0 ibl  ibh  vdda 0 vitora_bias
XBZ   vdda 0 ibz  ibs  vdda 0 vitora_bias
XBW   vdda 0 ibwl ibwh vdda 0 vitora_bias
XBV   vdda 0 ibvl ibvh vdda 0 vitora_bias
XBI   vdda 0 ibil ibih vdda 0 vitora_bias
XBF   vdda 0 ibvz ibiz vdda 0 vitora_bias

* open loop at -20, 0 and +20 uA output current
* The zero-current case alone runs from vddi, so idd is one op-amp with the
* reference current that it draws.
VIL   inl 0 {vcm-swing}
VIZ   inz 0 {vcm}
VIH   inh 0 {vcm+swing}
XOL   inl outl innl ibl vdda 0 openloop
XOZ   inz outz innz ibz vddi 0 openloop
XOH   inh outh innh ibh vdda 0 openloop

* output at 0.9 V and 1.6 V
VWL   swingl 0 dc 1.6 ac 1
VWH   swingh 0 dc 0.9 ac 1
XWL   swingl woutl winnl ibwl vdda 0 inverter
XWH   swingh wouth winnh ibwh vdda 0 inverter

* Bias disabled after 1 us, as the enable driver does when en falls. The off
* state is taken from the transient, because an operating point with every
* node floating does not converge at the slow corner. The second output is
* loaded by a copy of an op-amp's reference diode.
VDDO  vddo 0 {vdd}
VEO   offen  0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
VEBO  offenb 0 pwl(0 0 1u 0 1.1u {vdd})
XBOFF offen offenb offbias offspare vddo 0 vitora_bias
XLOFF offspare offspare vddo vddo sg13_hv_pmos w=5u l=2u m=2 ; as XP0 of the op-amp
XOFF  inz offinn offout offbias vddo 0 vitora_opamp
VOFF  offinn offout 0
XROFF offout offload 0 rppd w=1u l=33.6u
VLOFF offload 0 {vcm}

* Follower at -50, 0 and +50 mV bridge input. Each is broken twice, by voltage
* and by current injection, and the two are combined as in Measurement of Loop
* Gain in Feedback Systems (Middlebrook), because the sense impedance is not
* small against the input gate at the crossing.
VFXL  fixl 0 {vcm+swing}
VFXH  fixh 0 {vcm-swing}
XVL   inl vfoutl vinnl vsensel fixl ibvl vdda 0 follower
XVZ   inz vfoutz vinnz vsensez inz  ibvz vdda 0 follower
XVH   inh vfouth vinnh vsenseh fixh ibvh vdda 0 follower
VVL   vinnl vsensel dc 0 ac 1
VVZ   vinnz vsensez dc 0 ac 1
VVH   vinnh vsenseh dc 0 ac 1

XIL   inl ifoutl iinnl isensel fixl ibil vdda 0 follower
XIZ   inz ifoutz iinnz isensez inz  ibiz vdda 0 follower
XIH   inh ifouth iinnh isenseh fixh ibih vdda 0 follower
VAL   iinnl inodel dc 0
VAZ   iinnz inodez dc 0
VAH   iinnh inodeh dc 0
VRL   inodel isensel dc 0
VRZ   inodez isensez dc 0
VRH   inodeh isenseh dc 0
IIL   0 inodel dc 0 ac 1
IIZ   0 inodez dc 0 ac 1
IIH   0 inodeh dc 0 ac 1

* slew, 1.0 V to 1.5 V and back
VST   step 0 pulse(1.0 1.5 1u 2n 2n 3u 8u)
XSL   step fslew sinn ssense inz ibs vdda 0 follower
VSL   sinn ssense 0

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.option klu

.control
set noaskquit
* idd takes in the reference current drawn through ibias
op
let idd = 1e6*(-i(vddi))
echo "idd_ua = $&idd"

ac dec 40 1 1g
let worst_gain = 1e3
let worst_ugf  = 1e3
let worst_pm   = 1e3
let missing    = 0

* open-loop gain and unity crossing
foreach case l z h
  let loop_gain = -v(out$case)/v(inn$case)
  let loop_mag = mag(loop_gain)
  let gain_db = db(loop_gain[0])
  let crossing = -1
  meas ac crossing when loop_mag=1 fall=1
  if crossing < 0
    let missing = missing + 1
    echo "open loop $case has no unity crossing"
  else
    echo "open loop $case: gain $&gain_db dB, crossing $&crossing Hz"
  end
  let worst_gain = min(worst_gain, real(gain_db))
  let worst_ugf  = min(worst_ugf, crossing/1e6)
end

* follower margin
foreach case l z h
  let voltage_gain = -v(vsense$case)/v(vinn$case)
  let current_gain = i(vr$case)/(-i(va$case))
  let loop_gain = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
  let loop_mag = mag(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  let crossing = -1
  meas ac crossing when loop_mag=1 fall=1
  if crossing < 0
    let missing = missing + 1
    echo "follower $case has no unity crossing"
  else
    meas ac phase_at find loop_phase at=crossing
    let margin = 180 + phase_at
    echo "follower $case: crossing $&crossing Hz, margin $&margin deg"
    let worst_pm = min(worst_pm, margin)
  end
end

* gain at the ends of the output range
let gain_low  = real(db(v(woutl)[0]/v(winnl)[0]))
let gain_high = real(db(v(wouth)[0]/v(winnh)[0]))
let gain_swing = min(gain_low, gain_high)
echo "output 0.9 V: gain $&gain_low dB, output 1.6 V: gain $&gain_high dB"

echo "dc_gain_db = $&worst_gain"
echo "gain_swing_db = $&gain_swing"
if missing = 0
  echo "ugf_mhz = $&worst_ugf"
  echo "pm_follower_deg = $&worst_pm"
end

* slew between 20 and 80 % of the step
tran 2n 8u
meas tran rise_start when v(fslew)=1.1 rise=1
meas tran rise_end   when v(fslew)=1.4 rise=1
meas tran fall_start when v(fslew)=1.4 fall=1
meas tran fall_end   when v(fslew)=1.1 fall=1
let slew_rise = 0.3/(rise_end-rise_start)/1e6
let slew_fall = 0.3/(fall_end-fall_start)/1e6
let slew = min(slew_rise, slew_fall)
echo "slew_v_us = $&slew"

* supply current with the bias disabled
meas tran idd_off avg i(vddo) from=7u to=8u
let idd_off_ua = -1e6*idd_off
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
