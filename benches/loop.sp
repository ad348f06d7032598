vitora loop gain and phase margin in every held state
* ==============================================================================
* loop.sp   Loop gain of both op-amps on the ring
* ==============================================================================

.include benches/bridge.inc

.param state     = 0
.param imbalance = 0

* ------------------------------------------------------------------------------
* Loop under test
* ------------------------------------------------------------------------------

* Both op-amps on the ring in a held state, from the bridge through the
* polarity multiplexer (straight), with the bias enabled. The inverting inputs
* are brought out (opin1, opin2) apart from the ring's sense lines (sense1,
* sense2), so the loops can be broken between them.
.subckt ring_loop opin1 sense1 opin2 sense2
+ g0 b0 g1 b1 g2 b2 g3 b3 g4 b4 g5 b5 g6 b6 g7 b7 vdda vss

VEXP     exc_p  vss  2.5
Xbridge  exc_p vss inp inn vss bench_bridge x={imbalance}

Xbias    vdda vss ib1 ib2 vdda vss vitora_bias
Xpol     inp inn a1 a2 vdda vss vss vdda vdda vss vitora_polmux

Xop1     a1 opin1 f1 ib1 vdda vss vitora_opamp
Xop2     a2 opin2 f2 ib2 vdda vss vitora_opamp

* node n<j> takes line (j - offset) mod 8 for each switch type
Xring    f1 outp sense1 sense2 f2 outn
+ g0 b0 g1 b1 g2 b2 g3 b3 g4 b4 g5 b5 g6 b6 g7 b7
+ g0 b0 g1 b1 g2 b2 g3 b3 g4 b4 g5 b5 g6 b6 g7 b7
+ g5 b5 g6 b6 g7 b7 g0 b0 g1 b1 g2 b2 g3 b3 g4 b4
+ g4 b4 g5 b5 g6 b6 g7 b7 g0 b0 g1 b1 g2 b2 g3 b3
+ g1 b1 g2 b2 g3 b3 g4 b4 g5 b5 g6 b6 g7 b7 g0 b0
+ g1 b1 g2 b2 g3 b3 g4 b4 g5 b5 g6 b6 g7 b7 g0 b0
+ vdda vss vitora_ring

* converter sampling load
XCP      outp  vss  cap_cmim  w=36.5u  l=36.5u
XCN      outn  vss  cap_cmim  w=36.5u  l=36.5u

* Wire loads between the blocks. These are estimates; benches/loop.py puts
* the extracted core's loads in their place when the run extracts vitora_core.
CWF1     f1      vss  60f
CWF2     f2      vss  60f
CWP      outp    vss  40f
CWN      outn    vss  40f
CWS1     sense1  vss  20f
CWS2     sense2  vss  20f
CWA1     a1      vss  20f
CWA2     a2      vss  20f
.ends ring_loop

* ------------------------------------------------------------------------------
* Supplies and held state
* ------------------------------------------------------------------------------

VDD      vdda  0  {vdd}

* Line k and its complement close the switches of state k.
Vg0      g0  0  {vdd*(state==0)}
Vg1      g1  0  {vdd*(state==1)}
Vg2      g2  0  {vdd*(state==2)}
Vg3      g3  0  {vdd*(state==3)}
Vg4      g4  0  {vdd*(state==4)}
Vg5      g5  0  {vdd*(state==5)}
Vg6      g6  0  {vdd*(state==6)}
Vg7      g7  0  {vdd*(state==7)}
Vb0      b0  0  {vdd*(state!=0)}
Vb1      b1  0  {vdd*(state!=1)}
Vb2      b2  0  {vdd*(state!=2)}
Vb3      b3  0  {vdd*(state!=3)}
Vb4      b4  0  {vdd*(state!=4)}
Vb5      b5  0  {vdd*(state!=5)}
Vb6      b6  0  {vdd*(state!=6)}
Vb7      b7  0  {vdd*(state!=7)}

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------

* Voltage injection alone reads high above a few MHz, where the input gate
* capacitance is no longer small against the ring's sense impedance. Two equal
* copies are therefore broken, one by voltage and one by current injection,
* and the two are combined as in Measurement of Loop Gain in Feedback Systems
* (Middlebrook).

* voltage injection in series with each inverting input
XV       vopin1 vsense1 vopin2 vsense2
+ g0 b0 g1 b1 g2 b2 g3 b3 g4 b4 g5 b5 g6 b6 g7 b7 vdda 0 ring_loop
VV1      vopin1  vsense1  dc 0 ac 0
VV2      vopin2  vsense2  dc 0 ac 0

* current injection at the break, the two branch currents taken by ammeters
XI       iopin1 isense1 iopin2 isense2
+ g0 b0 g1 b1 g2 b2 g3 b3 g4 b4 g5 b5 g6 b6 g7 b7 vdda 0 ring_loop
VA1      iopin1  inode1   dc 0
VR1      inode1  isense1  dc 0
II1      0       inode1   dc 0 ac 0
VA2      iopin2  inode2   dc 0
VR2      inode2  isense2  dc 0
II2      0       inode2   dc 0 ac 0

* ------------------------------------------------------------------------------
* Margins over states, levels and loops
* ------------------------------------------------------------------------------

.option klu

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let worst_cm  = 1e3
let worst_dm  = 1e3
let worst_op1 = 1e3
let worst_op2 = 1e3
let ugf_cm    = 1e3
let missing   = 0
let stray     = 0

foreach level -0.02 0 0.02
  foreach k 0 1 2 3 4 5 6 7
    alterparam imbalance = $level
    alterparam state = $k
    reset
    op

    * both op-amps must sit in their linear range
    let common = (v(xv.f1) + v(xv.f2))/2
    if abs(common - 1.25) > 0.2
      let stray = stray + 1
      echo "state $k level $level: op-amp outputs at $&common V"
    end
    destroy

    * The loops are linear, so one sweep with each break injected alone
    * gives every mode by superposition. Every loop crosses between 0.5 and
    * 6 MHz and the differential loop still has a gain of about 5 at
    * 100 kHz at slow, so the sweep starts there.
    alter vv1 acmag = 1
    alter ii1 acmag = 1
    alter vv2 acmag = 0
    alter ii2 acmag = 0
    ac dec 40 100k 100meg
    let sense1 = v(vsense1)
    let sense2 = v(vsense2)
    let opin1  = v(vopin1)
    let opin2  = v(vopin2)
    let return1 = i(vr1)
    let return2 = i(vr2)
    let applied1 = i(va1)
    let applied2 = i(va2)
    set first = $curplot
    alter vv1 acmag = 0
    alter ii1 acmag = 0
    alter vv2 acmag = 1
    alter ii2 acmag = 1
    ac dec 40 100k 100meg

    * 1 common mode, 2 differential, 3 op-amp 1 alone, 4 op-amp 2 alone
    foreach mode 1 2 3 4
      let weight1 = 1
      let weight2 = 1
      if $mode = 2
        let weight2 = -1
      end
      if $mode = 3
        let weight2 = 0
      end
      if $mode = 4
        let weight1 = 0
      end

      * each node's response to both injections with their weights, then
      * returned over applied signal summed over the injected inputs
      let vs1 = weight1*{$first}.sense1 + weight2*v(vsense1)
      let vs2 = weight1*{$first}.sense2 + weight2*v(vsense2)
      let vo1 = weight1*{$first}.opin1 + weight2*v(vopin1)
      let vo2 = weight1*{$first}.opin2 + weight2*v(vopin2)
      let ir1 = weight1*{$first}.return1 + weight2*i(vr1)
      let ir2 = weight1*{$first}.return2 + weight2*i(vr2)
      let ia1 = weight1*{$first}.applied1 + weight2*i(va1)
      let ia2 = weight1*{$first}.applied2 + weight2*i(va2)
      let voltage_gain = -(weight1*vs1 + weight2*vs2)/(weight1*vo1 + weight2*vo2)
      let current_gain = (weight1*ir1 + weight2*ir2)/(-weight1*ia1 - weight2*ia2)
      let loop_gain = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
      let loop_mag = mag(loop_gain)
      let loop_phase = 180/pi*cph(loop_gain)

      * every loop, for the plot of the worst one
      set name = "loop_{$k}_{$level}_{$mode}.data"
      wrdata $name loop_mag loop_phase

      * A crossing that is not found leaves the sentinel, and the run then
      * prints no margin at all.
      let crossing = -1
      meas ac crossing when loop_mag=1 fall=1
      if crossing < 0
        let missing = missing + 1
        echo "state $k level $level loop $mode: no unity crossing"
      else
        meas ac phase_at find loop_phase at=crossing
        let margin = 180 + phase_at
        echo "state $k level $level loop $mode: crossing $&crossing Hz, margin $&margin deg"
        if $mode = 1
          let worst_cm = min(worst_cm, margin)
          let ugf_cm = min(ugf_cm, crossing/1e6)
        end
        if $mode = 2
          let worst_dm = min(worst_dm, margin)
        end
        if $mode = 3
          let worst_op1 = min(worst_op1, margin)
        end
        if $mode = 4
          let worst_op2 = min(worst_op2, margin)
        end
      end
    end
    destroy all
  end
end

if missing + stray = 0
  let pm = min(min(worst_cm, worst_dm), min(worst_op1, worst_op2))
  echo "pm_deg = $&pm"
  echo "pm_cm_deg = $&worst_cm"
  echo "pm_dm_deg = $&worst_dm"
  echo "pm_op1_deg = $&worst_op1"
  echo "pm_op2_deg = $&worst_op2"
  echo "ugf_cm_mhz = $&ugf_cm"
else
  echo "loop check failed: $&missing loops without a crossing, $&stray states out of range"
end
.endc
.end
