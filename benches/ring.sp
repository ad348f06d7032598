vitora ring divider ratio in every held state
* ==============================================================================
* ring.sp   Held-state divider ratio of the vitora ring alone
* ==============================================================================

.param state = 0
.param drive = 1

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
* Ring under test
* ------------------------------------------------------------------------------

* node n<j> takes line (j - offset) mod 8 for each switch type
Xring    f1 sp s1 s2 f2 sn
+ g0 b0 g1 b1 g2 b2 g3 b3 g4 b4 g5 b5 g6 b6 g7 b7
+ g0 b0 g1 b1 g2 b2 g3 b3 g4 b4 g5 b5 g6 b6 g7 b7
+ g5 b5 g6 b6 g7 b7 g0 b0 g1 b1 g2 b2 g3 b3 g4 b4
+ g4 b4 g5 b5 g6 b6 g7 b7 g0 b0 g1 b1 g2 b2 g3 b3
+ g1 b1 g2 b2 g3 b3 g4 b4 g5 b5 g6 b6 g7 b7 g0 b0
+ g1 b1 g2 b2 g3 b3 g4 b4 g5 b5 g6 b6 g7 b7 g0 b0
+ vdda 0 vitora_ring

* Op-amp outputs force f1 and f2 through 1 kohm. At typical, force = 176 mV
* gives sp - sn = +280 mV as +40 mV at the input does, after the drops in the
* source and the force switch.
.param vcm   = 1.25
.param force = 0.176
VF1      f1_src  0  {vcm + drive*force}
VF2      f2_src  0  {vcm - drive*force}
XRF1     f1_src  f1  0  rppd  w=1u  l=3.9u
XRF2     f2_src  f2  0  rppd  w=1u  l=3.9u

* converter sampling load; s1 and s2 are op-amp inputs, left open
XCP      sp  0  cap_cmim  w=36.5u  l=36.5u
XCN      sn  0  cap_cmim  w=36.5u  l=36.5u

* ------------------------------------------------------------------------------
* Ratio in each state
* ------------------------------------------------------------------------------

.control
set noaskquit
let worst  = 0
let failed = 0

* A state whose two drives do not give inputs of opposite sign had an
* operating point that failed, so it is counted rather than judged.
foreach k 0 1 2 3 4 5 6 7
  let outputs = 0*vector(2)
  let inputs  = 0*vector(2)
  foreach side 0 1
    if $side = 0
      alterparam drive = 1
    else
      alterparam drive = -1
    end
    alterparam state = $k
    reset
    op
    let outputs[$side] = v(sp) - v(sn)
    let inputs[$side]  = v(s1) - v(s2)
    destroy
  end
  if inputs[0] > 0 and inputs[1] < 0
    let ratio = (outputs[0] - outputs[1])/(inputs[0] - inputs[1])
    let error = 100*(ratio/7 - 1)
    echo "ratio_err_pct_$k = $&error"
    if abs(error) > abs(worst)
      let worst = error
    end
  else
    let failed = failed + 1
  end
end

if failed = 0
  echo "ratio_err_pct = $&worst"
else
  echo "ring bench failed: $&failed states without both operating points"
end
.endc

.end
