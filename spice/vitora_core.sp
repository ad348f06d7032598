* ==============================================================================
* vitora_core.sp   Analog core: bias, op-amps, ring, polarity, drivers
* ==============================================================================

.subckt vitora_core inp inn outp outn en pols polx
+ c_f1_0 c_f1_1 c_f1_2 c_f1_3 c_f1_4 c_f1_5 c_f1_6 c_f1_7
+ c_sp_0 c_sp_1 c_sp_2 c_sp_3 c_sp_4 c_sp_5 c_sp_6 c_sp_7
+ c_s1_0 c_s1_1 c_s1_2 c_s1_3 c_s1_4 c_s1_5 c_s1_6 c_s1_7
+ c_s2_0 c_s2_1 c_s2_2 c_s2_3 c_s2_4 c_s2_5 c_s2_6 c_s2_7
+ c_f2_0 c_f2_1 c_f2_2 c_f2_3 c_f2_4 c_f2_5 c_f2_6 c_f2_7
+ c_sn_0 c_sn_1 c_sn_2 c_sn_3 c_sn_4 c_sn_5 c_sn_6 c_sn_7
+ vdda vddl vss

* ------------------------------------------------------------------------------
* Bias and its enable
* ------------------------------------------------------------------------------

* en reaches the bias through its own driver, so the bias starts and stops
* without the clock.
Xd_en    en bias_en bias_enb vddl vdda vss vitora_swdrv
Xbias    bias_en bias_enb ib1 ib2 vdda vss vitora_bias

* ------------------------------------------------------------------------------
* Polarity multiplexer
* ------------------------------------------------------------------------------

Xd_pols  pols gs bs vddl vdda vss vitora_swdrv
Xd_polx  polx gx bx vddl vdda vss vitora_swdrv
Xpol     inp inn a1 a2 gs bs gx bx vdda vss vitora_polmux

* ------------------------------------------------------------------------------
* Op-amps
* ------------------------------------------------------------------------------

Xop1     a1 s1 f1 ib1 vdda vss vitora_opamp
Xop2     a2 s2 f2 ib2 vdda vss vitora_opamp

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

Xring    f1 outp s1 s2 f2 outn
+ f1_g0 f1_b0 f1_g1 f1_b1 f1_g2 f1_b2 f1_g3 f1_b3 f1_g4 f1_b4 f1_g5 f1_b5 f1_g6 f1_b6 f1_g7 f1_b7
+ sp_g0 sp_b0 sp_g1 sp_b1 sp_g2 sp_b2 sp_g3 sp_b3 sp_g4 sp_b4 sp_g5 sp_b5 sp_g6 sp_b6 sp_g7 sp_b7
+ s1_g0 s1_b0 s1_g1 s1_b1 s1_g2 s1_b2 s1_g3 s1_b3 s1_g4 s1_b4 s1_g5 s1_b5 s1_g6 s1_b6 s1_g7 s1_b7
+ s2_g0 s2_b0 s2_g1 s2_b1 s2_g2 s2_b2 s2_g3 s2_b3 s2_g4 s2_b4 s2_g5 s2_b5 s2_g6 s2_b6 s2_g7 s2_b7
+ f2_g0 f2_b0 f2_g1 f2_b1 f2_g2 f2_b2 f2_g3 f2_b3 f2_g4 f2_b4 f2_g5 f2_b5 f2_g6 f2_b6 f2_g7 f2_b7
+ sn_g0 sn_b0 sn_g1 sn_b1 sn_g2 sn_b2 sn_g3 sn_b3 sn_g4 sn_b4 sn_g5 sn_b5 sn_g6 sn_b6 sn_g7 sn_b7
+ vdda vss vitora_ring

* ------------------------------------------------------------------------------
* Ring switch drivers
* ------------------------------------------------------------------------------

Xd_f1_0  c_f1_0 f1_g0 f1_b0 vddl vdda vss vitora_swdrv
Xd_f1_1  c_f1_1 f1_g1 f1_b1 vddl vdda vss vitora_swdrv
Xd_f1_2  c_f1_2 f1_g2 f1_b2 vddl vdda vss vitora_swdrv
Xd_f1_3  c_f1_3 f1_g3 f1_b3 vddl vdda vss vitora_swdrv
Xd_f1_4  c_f1_4 f1_g4 f1_b4 vddl vdda vss vitora_swdrv
Xd_f1_5  c_f1_5 f1_g5 f1_b5 vddl vdda vss vitora_swdrv
Xd_f1_6  c_f1_6 f1_g6 f1_b6 vddl vdda vss vitora_swdrv
Xd_f1_7  c_f1_7 f1_g7 f1_b7 vddl vdda vss vitora_swdrv
Xd_sp_0  c_sp_0 sp_g0 sp_b0 vddl vdda vss vitora_swdrv
Xd_sp_1  c_sp_1 sp_g1 sp_b1 vddl vdda vss vitora_swdrv
Xd_sp_2  c_sp_2 sp_g2 sp_b2 vddl vdda vss vitora_swdrv
Xd_sp_3  c_sp_3 sp_g3 sp_b3 vddl vdda vss vitora_swdrv
Xd_sp_4  c_sp_4 sp_g4 sp_b4 vddl vdda vss vitora_swdrv
Xd_sp_5  c_sp_5 sp_g5 sp_b5 vddl vdda vss vitora_swdrv
Xd_sp_6  c_sp_6 sp_g6 sp_b6 vddl vdda vss vitora_swdrv
Xd_sp_7  c_sp_7 sp_g7 sp_b7 vddl vdda vss vitora_swdrv
Xd_s1_0  c_s1_0 s1_g0 s1_b0 vddl vdda vss vitora_swdrv
Xd_s1_1  c_s1_1 s1_g1 s1_b1 vddl vdda vss vitora_swdrv
Xd_s1_2  c_s1_2 s1_g2 s1_b2 vddl vdda vss vitora_swdrv
Xd_s1_3  c_s1_3 s1_g3 s1_b3 vddl vdda vss vitora_swdrv
Xd_s1_4  c_s1_4 s1_g4 s1_b4 vddl vdda vss vitora_swdrv
Xd_s1_5  c_s1_5 s1_g5 s1_b5 vddl vdda vss vitora_swdrv
Xd_s1_6  c_s1_6 s1_g6 s1_b6 vddl vdda vss vitora_swdrv
Xd_s1_7  c_s1_7 s1_g7 s1_b7 vddl vdda vss vitora_swdrv
Xd_s2_0  c_s2_0 s2_g0 s2_b0 vddl vdda vss vitora_swdrv
Xd_s2_1  c_s2_1 s2_g1 s2_b1 vddl vdda vss vitora_swdrv
Xd_s2_2  c_s2_2 s2_g2 s2_b2 vddl vdda vss vitora_swdrv
Xd_s2_3  c_s2_3 s2_g3 s2_b3 vddl vdda vss vitora_swdrv
Xd_s2_4  c_s2_4 s2_g4 s2_b4 vddl vdda vss vitora_swdrv
Xd_s2_5  c_s2_5 s2_g5 s2_b5 vddl vdda vss vitora_swdrv
Xd_s2_6  c_s2_6 s2_g6 s2_b6 vddl vdda vss vitora_swdrv
Xd_s2_7  c_s2_7 s2_g7 s2_b7 vddl vdda vss vitora_swdrv
Xd_f2_0  c_f2_0 f2_g0 f2_b0 vddl vdda vss vitora_swdrv
Xd_f2_1  c_f2_1 f2_g1 f2_b1 vddl vdda vss vitora_swdrv
Xd_f2_2  c_f2_2 f2_g2 f2_b2 vddl vdda vss vitora_swdrv
Xd_f2_3  c_f2_3 f2_g3 f2_b3 vddl vdda vss vitora_swdrv
Xd_f2_4  c_f2_4 f2_g4 f2_b4 vddl vdda vss vitora_swdrv
Xd_f2_5  c_f2_5 f2_g5 f2_b5 vddl vdda vss vitora_swdrv
Xd_f2_6  c_f2_6 f2_g6 f2_b6 vddl vdda vss vitora_swdrv
Xd_f2_7  c_f2_7 f2_g7 f2_b7 vddl vdda vss vitora_swdrv
Xd_sn_0  c_sn_0 sn_g0 sn_b0 vddl vdda vss vitora_swdrv
Xd_sn_1  c_sn_1 sn_g1 sn_b1 vddl vdda vss vitora_swdrv
Xd_sn_2  c_sn_2 sn_g2 sn_b2 vddl vdda vss vitora_swdrv
Xd_sn_3  c_sn_3 sn_g3 sn_b3 vddl vdda vss vitora_swdrv
Xd_sn_4  c_sn_4 sn_g4 sn_b4 vddl vdda vss vitora_swdrv
Xd_sn_5  c_sn_5 sn_g5 sn_b5 vddl vdda vss vitora_swdrv
Xd_sn_6  c_sn_6 sn_g6 sn_b6 vddl vdda vss vitora_swdrv
Xd_sn_7  c_sn_7 sn_g7 sn_b7 vddl vdda vss vitora_swdrv

.ends vitora_core
