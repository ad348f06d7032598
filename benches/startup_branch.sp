vitora start-up branch current on the bias schematic
* ==============================================================================
* startup_branch.sp   Start-up branch current once the bias runs
* ==============================================================================

* Run through benches/schematic_deck.py with vitora_bias as its schematic,
* because the branch current is read from device probes. No sum of port
* currents bounds it: the bias's supply current against its two outputs
* differs by 6.7 to 7.8 % from the output mirror's drain voltage alone
* (schematic operating points at the three corners), against a limit of 1 %.

* ------------------------------------------------------------------------------
* Bias with its enable driver and both op-amp loads
* ------------------------------------------------------------------------------

.subckt branch_case ctl vcm vddl vdda vss
XDRV  ctl  en enb vddl vdda vss               vitora_swdrv
XBIAS en   enb ib1 ib2 vdda vss               vitora_bias
XOP1  vcm1 vcm1 out1 ib1 vdda vss             vitora_opamp
XOP2  vcm2 vcm2 out2 ib2 vdda vss             vitora_opamp
RCM1  vcm  vcm1 10k
RCM2  vcm  vcm2 10k
.ends branch_case

* ------------------------------------------------------------------------------
* Stimuli
* ------------------------------------------------------------------------------

.param tramp = 10u
.param edge  = 2n

VCM   vcm_src 0 1.25
RCM   vcm_src vcm 1k

* case a, en follows vddl through the ramp
VSA   vdda_a_src 0 pwl(0 0 {tramp} {vdd})
VLA   vddl_a_src 0 pwl(0 0 {tramp} {vddl})
RSA   vdda_a_src vdda_a 1
RLA   vddl_a_src vddl_a 1
RENA  vddl_a ctl_a 100
XCA   ctl_a vcm vddl_a vdda_a 0 branch_case

* case b, en rises at the end of the ramp
VSB   vdda_b_src 0 pwl(0 0 {tramp} {vdd})
VLB   vddl_b_src 0 pwl(0 0 {tramp} {vddl})
VENB  ctl_b_src  0 pwl(0 0 {tramp} 0 {tramp+edge} {vddl})
RSB   vdda_b_src vdda_b 1
RLB   vddl_b_src vddl_b 1
RENB  ctl_b_src  ctl_b  100
XCB   ctl_b vcm vddl_b vdda_b 0 branch_case

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.option klu

.control
save @n.xca.xbias.xmo1.nsg13_hv_nmos[ids] @n.xcb.xbias.xmo1.nsg13_hv_nmos[ids]
save @n.xca.xbias.xms3a.nsg13_hv_pmos[ids] @n.xca.xbias.xms5.nsg13_hv_nmos[ids]
save @n.xcb.xbias.xms3a.nsg13_hv_pmos[ids] @n.xcb.xbias.xms5.nsg13_hv_nmos[ids]
tran 10n 80u 0 100n

* branch against the bias, both at the end of the run
meas tran a_bias find @n.xca.xbias.xmo1.nsg13_hv_nmos[ids] at=80u
meas tran b_bias find @n.xcb.xbias.xmo1.nsg13_hv_nmos[ids] at=80u
meas tran a_pull find @n.xca.xbias.xms3a.nsg13_hv_pmos[ids] at=80u
meas tran a_drive find @n.xca.xbias.xms5.nsg13_hv_nmos[ids] at=80u
meas tran b_pull find @n.xcb.xbias.xms3a.nsg13_hv_pmos[ids] at=80u
meas tran b_drive find @n.xcb.xbias.xms5.nsg13_hv_nmos[ids] at=80u

let istart_a = abs(a_pull) + abs(a_drive)
let istart_b = abs(b_pull) + abs(b_drive)
let ratio_a = istart_a/abs(a_bias)
let ratio_b = istart_b/abs(b_bias)
let istart_end_ua = 1e6*max(istart_a, istart_b)
let istart_ratio_pct = 100*max(ratio_a, ratio_b)
* A bias that never started would make the ratio large but finite, so it
* fails outright below 1 uA.
if (abs(a_bias) lt 1u) | (abs(b_bias) lt 1u)
  let istart_ratio_pct = 1000
end
echo "istart_end_ua = $&istart_end_ua"
echo "istart_ratio_pct = $&istart_ratio_pct"
.endc

.end
