* ==============================================================================
* vitora.sp   vitora amplifier: core and sequencer
* ==============================================================================

.subckt vitora inp inn outp outn clk en pol test strobe vdda vddl vss

Xseq     clk en pol test strobe
+ c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11
+ c_12 c_13 c_14 c_15 c_16 c_17 c_18 c_19 c_20 c_21 c_22 c_23
+ c_24 c_25 c_26 c_27 c_28 c_29 c_30 c_31 c_32 c_33 c_34 c_35
+ c_36 c_37 c_38 c_39 c_40 c_41 c_42 c_43 c_44 c_45 c_46 c_47
+ pols polx vddl vss vitora_seq

Xcore    inp inn outp outn en pols polx
+ c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11
+ c_12 c_13 c_14 c_15 c_16 c_17 c_18 c_19 c_20 c_21 c_22 c_23
+ c_24 c_25 c_26 c_27 c_28 c_29 c_30 c_31 c_32 c_33 c_34 c_35
+ c_36 c_37 c_38 c_39 c_40 c_41 c_42 c_43 c_44 c_45 c_46 c_47
+ vdda vddl vss vitora_core

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------

* Pins to the sequencer, and each control across to its driver at the ring.
* A pin that drove a lone gate with no load stopped ngspice at a clock edge
* with 'timestep too small'.
Cw_clk    clk    vss  10f
Cw_en     en     vss  10f
Cw_pol    pol    vss  10f
Cw_test   test   vss  10f
Cw_strobe strobe vss  10f
Cw_pols   pols   vss  20f
Cw_polx   polx   vss  20f
Cw_c0     c_0    vss  20f
Cw_c1     c_1    vss  20f
Cw_c2     c_2    vss  20f
Cw_c3     c_3    vss  20f
Cw_c4     c_4    vss  20f
Cw_c5     c_5    vss  20f
Cw_c6     c_6    vss  20f
Cw_c7     c_7    vss  20f
Cw_c8     c_8    vss  20f
Cw_c9     c_9    vss  20f
Cw_c10    c_10   vss  20f
Cw_c11    c_11   vss  20f
Cw_c12    c_12   vss  20f
Cw_c13    c_13   vss  20f
Cw_c14    c_14   vss  20f
Cw_c15    c_15   vss  20f
Cw_c16    c_16   vss  20f
Cw_c17    c_17   vss  20f
Cw_c18    c_18   vss  20f
Cw_c19    c_19   vss  20f
Cw_c20    c_20   vss  20f
Cw_c21    c_21   vss  20f
Cw_c22    c_22   vss  20f
Cw_c23    c_23   vss  20f
Cw_c24    c_24   vss  20f
Cw_c25    c_25   vss  20f
Cw_c26    c_26   vss  20f
Cw_c27    c_27   vss  20f
Cw_c28    c_28   vss  20f
Cw_c29    c_29   vss  20f
Cw_c30    c_30   vss  20f
Cw_c31    c_31   vss  20f
Cw_c32    c_32   vss  20f
Cw_c33    c_33   vss  20f
Cw_c34    c_34   vss  20f
Cw_c35    c_35   vss  20f
Cw_c36    c_36   vss  20f
Cw_c37    c_37   vss  20f
Cw_c38    c_38   vss  20f
Cw_c39    c_39   vss  20f
Cw_c40    c_40   vss  20f
Cw_c41    c_41   vss  20f
Cw_c42    c_42   vss  20f
Cw_c43    c_43   vss  20f
Cw_c44    c_44   vss  20f
Cw_c45    c_45   vss  20f
Cw_c46    c_46   vss  20f
Cw_c47    c_47   vss  20f

.ends vitora
