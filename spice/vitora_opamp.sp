* ==============================================================================
* vitora_opamp.sp   Folded-cascode op-amp with Miller output stage
* ==============================================================================

.subckt vitora_opamp inp inn out ibias vdda vss

* ------------------------------------------------------------------------------
* Reference and bias
* ------------------------------------------------------------------------------

* Every current is mirrored from the reference diode, so the op-amp is off
* when the bias draws nothing from ibias.
XP0   ibias  ibias  vdda   vdda  sg13_hv_pmos w=5u   l=2u m=2   ; 10 uA, 5 uA per unit

* nmos mirror gate
XPB1  vbn    ibias  vdda   vdda  sg13_hv_pmos w=5u   l=2u       ; 5 uA
XNB1  vbn    vbn    vss    vss   sg13_hv_nmos w=4u   l=4u m=4   ; 1.25 uA per unit

* nmos cascode gate, two diodes
XPB2  vcn    ibias  vdda   vdda  sg13_hv_pmos w=5u   l=2u       ; 5 uA
XNB2  vcn    vcn    stack  vss   sg13_hv_nmos w=6u   l=3u       ; replica of XNC1
XNB3  stack  stack  vss    vss   sg13_hv_nmos w=1u   l=2u       ; fold sinks at 1 V, out of avalanche

* pmos cascode gate
* XPR is a narrow copy of the mirror with its gate on vcp, so it sits in
* triode and drops about 1.8 times the mirror's vdsat at every corner. A
* resistor here would drop I times R, which rises at fast and squeezes the
* cascodes under XPO's source-gate voltage.
XNB4  vcp    vbn    vss    vss   sg13_hv_nmos w=4u   l=4u m=4   ; 5 uA
XPB3  vcp    vcp    rp     vdda  sg13_hv_pmos w=128u l=1u       ; replica of XPC1
XPR   rp     vcp    vdda   vdda  sg13_hv_pmos w=3.5u l=3u       ; triode replica of XPM1, sets its Vsd

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

XPT   tail   ibias  vdda   vdda  sg13_hv_pmos w=5u   l=2u m=4   ; 20 uA
XP1   foldl  inn    tail   tail  sg13_hv_pmos w=40u  l=1u       ; gm/Id 10 to 13, small gate load
XP2   foldr  inp    tail   tail  sg13_hv_pmos w=40u  l=1u

XN1   foldl  vbn    vss    vss   sg13_hv_nmos w=4u   l=4u m=13  ; 16.25 uA, long for output resistance
XN2   foldr  vbn    vss    vss   sg13_hv_nmos w=4u   l=4u m=13
XNC1  mirror vcn    foldl  vss   sg13_hv_nmos w=6u   l=3u       ; 6.25 uA, slew 12.5 uA into Cc
XNC2  first  vcn    foldr  vss   sg13_hv_nmos w=6u   l=3u

XPC1  mirror vcp    topl   vdda  sg13_hv_pmos w=128u l=1u       ; wide for a low vdsat at 150 C
XPC2  first  vcp    topr   vdda  sg13_hv_pmos w=128u l=1u
XPM1  topl   mirror vdda   vdda  sg13_hv_pmos w=16u  l=3u       ; Vsg leaves room for two vdsat
XPM2  topr   mirror vdda   vdda  sg13_hv_pmos w=16u  l=3u

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

XPO   out    first  vdda   vdda  sg13_hv_pmos w=40u  l=0.8u     ; Vsg above XPM2 and XPC2 in saturation
XNO   out    vbn    vss    vss   sg13_hv_nmos w=16u  l=4u m=16  ; 80 uA

* power-down clamp
* A floating output stage gate could leave XPO on with the bias off. The
* clamp pulls it to vdda unless the reference current holds XPD1 on.
XPD1  biased ibias  vdda   vdda  sg13_hv_pmos w=5u   l=2u       ; overrides XPD2 when biased
XPD2  biased ibias  vss    vss   sg13_hv_nmos w=0.5u l=100u     ; weak pull-down, under 1 uA
XPD3  first  biased vdda   vdda  sg13_hv_pmos w=0.5u l=2u       ; clamp, Vsg under 0.1 V when on

* Miller compensation. The nulling resistor is well above 1/gm of XPO, so
* its zero gives phase lead near the crossing, where the ring's own delay
* takes about 20 degrees from the common-mode loop.
XRZ   first  comp   vss    rppd  w=2u   l=52u                   ; 6.8 kohm
XCC   comp   out    cap_cmim w=48u l=48u                        ; 3.5 pF, slew 12.5 uA

.ends vitora_opamp
