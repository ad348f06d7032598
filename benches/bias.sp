vitora_bias start-up alone, read from ammeters on its outputs
* ==============================================================================
* bias.sp   Bias start-up after a supply ramp, at its ports
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias with its loads
* ------------------------------------------------------------------------------

* Each output feeds the op-amp's reference diode (XP0, 10/2 um) through an
* ammeter. Only ports are probed, since the extraction renames every device
* and inner net.
.subckt bias_case en enb vdda vss
XBIAS en   enb  ib1  ib2  vdda vss            vitora_bias
VAM1  load1 ib1 0
VAM2  load2 ib2 0
XLD1  load1 load1 vdda vdda sg13_hv_pmos w=10u l=2u
XLD2  load2 load2 vdda vdda sg13_hv_pmos w=10u l=2u
.ends bias_case

* ------------------------------------------------------------------------------
* Stimuli
* ------------------------------------------------------------------------------

.param tramp = 10u
.param edge  = 2n

* reference, the operating point at full supply
VDDR  vdda_r 0 {vdd}
RENR  vdda_r en_r 1k
RNBR  enb_r  0 1k
XREF  en_r enb_r vdda_r 0 bias_case

* case a, en follows vdda through the ramp
VSA   vdda_a_src 0 pwl(0 0 {tramp} {vdd})
RSA   vdda_a_src vdda_a 1
RENA  vdda_a en_a 1k
RNBA  enb_a  0 1k
XCA   en_a enb_a vdda_a 0 bias_case

* case b, en rises and enb falls at the end of the ramp
VSB   vdda_b_src 0 pwl(0 0 {tramp} {vdd})
VENB  en_b_src  0 pwl(0 0 {tramp} 0 {tramp+edge} {vdd})
VNBB  enb_b_src 0 pwl(0 0 {tramp} {vdd} {tramp+edge} 0)
RSB   vdda_b_src vdda_b 1
RENB  en_b_src  en_b  1k
RNBB  enb_b_src enb_b 1k
XCB   en_b enb_b vdda_b 0 bias_case

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.option klu

.control

* reference operating point
op
let iref1    = i(v.xref.vam1)
let iref2    = i(v.xref.vam2)
let ibias_ua = 1e6*iref1
let ib2_ua   = 1e6*iref2
echo "ibias_ua = $&ibias_ua"
echo "ib2_ua = $&ib2_ua"
* A reference below 1 uA is the bias's off state, against which any
* deviation is meaningless, so it fails the figure outright.
let ref_ok   = (iref1 gt 1u) & (iref2 gt 1u)
echo "ref_ok = $&ref_ok"
set iref1_s  = "$&iref1"
set iref2_s  = "$&iref2"
set ok_s     = "$&ref_ok"

* supply ramps
save i(v.xca.vam1) i(v.xca.vam2) i(v.xcb.vam1) i(v.xcb.vam2)
tran 10n 80u 0 100n

meas tran a1_max max i(v.xca.vam1) from=50u to=80u
meas tran a1_min min i(v.xca.vam1) from=50u to=80u
meas tran a2_max max i(v.xca.vam2) from=50u to=80u
meas tran a2_min min i(v.xca.vam2) from=50u to=80u
meas tran b1_max max i(v.xcb.vam1) from=50u to=80u
meas tran b1_min min i(v.xcb.vam1) from=50u to=80u
meas tran b2_max max i(v.xcb.vam2) from=50u to=80u
meas tran b2_min min i(v.xcb.vam2) from=50u to=80u

* figures
let iref1 = $iref1_s
let iref2 = $iref2_s
let ref_ok = $ok_s
let err_a1 = max(abs(a1_max - iref1), abs(a1_min - iref1))/iref1
let err_a2 = max(abs(a2_max - iref2), abs(a2_min - iref2))/iref2
let err_b1 = max(abs(b1_max - iref1), abs(b1_min - iref1))/iref1
let err_b2 = max(abs(b2_max - iref2), abs(b2_min - iref2))/iref2
let settle_a_pct = 100*max(err_a1, err_a2)
let settle_b_pct = 100*max(err_b1, err_b2)
let settle_err_pct = max(settle_a_pct, settle_b_pct)
if ref_ok eq 0
  let settle_err_pct = 1000
end
echo "settle_a_pct = $&settle_a_pct"
echo "settle_b_pct = $&settle_b_pct"
echo "settle_err_pct = $&settle_err_pct"
.endc

.end
