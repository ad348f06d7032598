* ==============================================================================
* seq_cosim.inc   Co-simulated sequencer in place of its gate netlist
* ==============================================================================

* The RTL runs in Icarus (seq_cosim.vvp in the run folder). Every output
* reaches the analog core through a kit buffer on vddl at transistor level.
.subckt vitora_seq clk en pol test strobe
+ c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11
+ c_12 c_13 c_14 c_15 c_16 c_17 c_18 c_19 c_20 c_21 c_22 c_23
+ c_24 c_25 c_26 c_27 c_28 c_29 c_30 c_31 c_32 c_33 c_34 c_35
+ c_36 c_37 c_38 c_39 c_40 c_41 c_42 c_43 c_44 c_45 c_46 c_47
+ pols polx vddl vss

* ------------------------------------------------------------------------------
* Pins to the RTL
* ------------------------------------------------------------------------------

* One threshold at half supply, because a band between in_low and in_high
* gives the RTL an unknown clock, and 0 to x and x to 1 are then two rising
* edges that step the state twice.
Ain [clk en pol test strobe] [clk_d en_d pol_d test_d strobe_d] seq_in
.model seq_in adc_bridge in_low={vddl/2} in_high={vddl/2}

* ------------------------------------------------------------------------------
* RTL
* ------------------------------------------------------------------------------

Aseq [clk_d en_d pol_d test_d strobe_d]
+ [o_31 o_30 o_29 o_28 o_27 o_26 o_25 o_24 o_23 o_22
+ o_21 o_20 o_19 o_18 o_17 o_16 o_15 o_14 o_13 o_12
+ o_11 o_10 o_9 o_8 o_7 o_6 o_5 o_4 o_3 o_2
+ o_1 o_0 o_polx o_pols o_47 o_46 o_45 o_44 o_43 o_42
+ o_41 o_40 o_39 o_38 o_37 o_36 o_35 o_34 o_33 o_32]
+ seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["seq_cosim.vvp"]

* ------------------------------------------------------------------------------
* Outputs through kit buffers
* ------------------------------------------------------------------------------

* 2 ns edges into the buffers: with 1 ns edges the rotating transient on the
* extracted core stopped with 'timestep too small' at typical, while twelve
* buffer inputs were half way through their edge on the sixth clock.

Aout
+ [o_0 o_1 o_2 o_3 o_4 o_5 o_6 o_7 o_8 o_9
+ o_10 o_11 o_12 o_13 o_14 o_15 o_16 o_17 o_18 o_19
+ o_20 o_21 o_22 o_23 o_24 o_25 o_26 o_27 o_28 o_29
+ o_30 o_31 o_32 o_33 o_34 o_35 o_36 o_37 o_38 o_39
+ o_40 o_41 o_42 o_43 o_44 o_45 o_46 o_47 o_pols o_polx]
+ [d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9
+ d_10 d_11 d_12 d_13 d_14 d_15 d_16 d_17 d_18 d_19
+ d_20 d_21 d_22 d_23 d_24 d_25 d_26 d_27 d_28 d_29
+ d_30 d_31 d_32 d_33 d_34 d_35 d_36 d_37 d_38 d_39
+ d_40 d_41 d_42 d_43 d_44 d_45 d_46 d_47 d_pols d_polx]
+ seq_out
.model seq_out dac_bridge out_low=0 out_high={vddl} t_rise=2n t_fall=2n

Xb_0     c_0   d_0     vddl vss sg13g2_buf_1
Xb_1     c_1   d_1     vddl vss sg13g2_buf_1
Xb_2     c_2   d_2     vddl vss sg13g2_buf_1
Xb_3     c_3   d_3     vddl vss sg13g2_buf_1
Xb_4     c_4   d_4     vddl vss sg13g2_buf_1
Xb_5     c_5   d_5     vddl vss sg13g2_buf_1
Xb_6     c_6   d_6     vddl vss sg13g2_buf_1
Xb_7     c_7   d_7     vddl vss sg13g2_buf_1
Xb_8     c_8   d_8     vddl vss sg13g2_buf_1
Xb_9     c_9   d_9     vddl vss sg13g2_buf_1
Xb_10    c_10  d_10    vddl vss sg13g2_buf_1
Xb_11    c_11  d_11    vddl vss sg13g2_buf_1
Xb_12    c_12  d_12    vddl vss sg13g2_buf_1
Xb_13    c_13  d_13    vddl vss sg13g2_buf_1
Xb_14    c_14  d_14    vddl vss sg13g2_buf_1
Xb_15    c_15  d_15    vddl vss sg13g2_buf_1
Xb_16    c_16  d_16    vddl vss sg13g2_buf_1
Xb_17    c_17  d_17    vddl vss sg13g2_buf_1
Xb_18    c_18  d_18    vddl vss sg13g2_buf_1
Xb_19    c_19  d_19    vddl vss sg13g2_buf_1
Xb_20    c_20  d_20    vddl vss sg13g2_buf_1
Xb_21    c_21  d_21    vddl vss sg13g2_buf_1
Xb_22    c_22  d_22    vddl vss sg13g2_buf_1
Xb_23    c_23  d_23    vddl vss sg13g2_buf_1
Xb_24    c_24  d_24    vddl vss sg13g2_buf_1
Xb_25    c_25  d_25    vddl vss sg13g2_buf_1
Xb_26    c_26  d_26    vddl vss sg13g2_buf_1
Xb_27    c_27  d_27    vddl vss sg13g2_buf_1
Xb_28    c_28  d_28    vddl vss sg13g2_buf_1
Xb_29    c_29  d_29    vddl vss sg13g2_buf_1
Xb_30    c_30  d_30    vddl vss sg13g2_buf_1
Xb_31    c_31  d_31    vddl vss sg13g2_buf_1
Xb_32    c_32  d_32    vddl vss sg13g2_buf_1
Xb_33    c_33  d_33    vddl vss sg13g2_buf_1
Xb_34    c_34  d_34    vddl vss sg13g2_buf_1
Xb_35    c_35  d_35    vddl vss sg13g2_buf_1
Xb_36    c_36  d_36    vddl vss sg13g2_buf_1
Xb_37    c_37  d_37    vddl vss sg13g2_buf_1
Xb_38    c_38  d_38    vddl vss sg13g2_buf_1
Xb_39    c_39  d_39    vddl vss sg13g2_buf_1
Xb_40    c_40  d_40    vddl vss sg13g2_buf_1
Xb_41    c_41  d_41    vddl vss sg13g2_buf_1
Xb_42    c_42  d_42    vddl vss sg13g2_buf_1
Xb_43    c_43  d_43    vddl vss sg13g2_buf_1
Xb_44    c_44  d_44    vddl vss sg13g2_buf_1
Xb_45    c_45  d_45    vddl vss sg13g2_buf_1
Xb_46    c_46  d_46    vddl vss sg13g2_buf_1
Xb_47    c_47  d_47    vddl vss sg13g2_buf_1
Xb_pols  pols  d_pols  vddl vss sg13g2_buf_1
Xb_polx  polx  d_polx  vddl vss sg13g2_buf_1

.ends vitora_seq
