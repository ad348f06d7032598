* ==============================================================================
* bridge.inc   Bench strain-gauge bridge with force and sense wires
* ==============================================================================

* x is the arm imbalance: inp - inn is x times the excitation, so 0.016 gives
* 40 mV at 2.5 V and 0.02 gives 50 mV. Arms are about 5 kohm.
.subckt bench_bridge exc_p exc_n inp inn vss x=0.016
.param larm = 38u

* force wires, about 10 ohm each
XRfp     exc_p  top    vss  rsil  w=2u  l=3u
XRfn     exc_n  bot    vss  rsil  w=2u  l=3u

* arms
XRa1     top    mid_p  vss  rppd  w=2u  l={larm*(1-x)}
XRb1     mid_p  bot    vss  rppd  w=2u  l={larm*(1+x)}
XRb2     top    mid_n  vss  rppd  w=2u  l={larm*(1+x)}
XRa2     mid_n  bot    vss  rppd  w=2u  l={larm*(1-x)}

* sense wires, about 50 ohm each
XRsp     mid_p  inp    vss  rsil  w=1u  l=7u
XRsn     mid_n  inn    vss  rsil  w=1u  l=7u

* Cable capacitance, about 7 pF on each wire. Without it the power-up ramp at the
* slow corner stopped with 'timestep too small' on a bridge node.
XCtop    top    vss         cap_cmim  w=70u    l=70u
XCbot    bot    vss         cap_cmim  w=70u    l=70u
XCinp    inp    vss         cap_cmim  w=70u    l=70u
XCinn    inn    vss         cap_cmim  w=70u    l=70u

.ends bench_bridge
