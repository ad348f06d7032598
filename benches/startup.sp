* vitora bias start-up testbench
* ==============================================================================
* startup.sp   Bias start-up, power-down and drivers without vddl
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias with its enable driver and both op-amp loads
* ------------------------------------------------------------------------------

* The bias currents are read from ammeters on its outputs, and only its ports
* are probed, since the extraction renames every device.
.subckt startup_case ctl vcm vddl vdda vdda_bias vss
XDRV  ctl  en enb vddl vdda vss               vitora_swdrv
XBIAS en   enb sink1 sink2 vdda_bias vss      vitora_bias
VAM1  ib1  sink1 0
VAM2  ib2  sink2 0
XOP1  vcm1 vcm1 out1 ib1 vdda vss             vitora_opamp
XOP2  vcm2 vcm2 out2 ib2 vdda vss             vitora_opamp
RCM1  vcm  vcm1 10k
RCM2  vcm  vcm2 10k
.ends startup_case

* ------------------------------------------------------------------------------
* Ring and polarity drivers with their switches
* ------------------------------------------------------------------------------

* Two ring switches, each driven alone as in the ring, and the polarity
* multiplexer with both of its drivers. Every switch joins two nodes that
* rest at vss, as in an unpowered ring.
.subckt switch_set ctl vddl vdda vss
XDF1  ctl  g1 b1 vddl vdda vss                vitora_swdrv
XDF2  ctl  g2 b2 vddl vdda vss                vitora_swdrv
XTN1  n1   g1 n2 vss  sg13_hv_nmos w=2u l=0.45u
XTP1  n1   b1 n2 vdda sg13_hv_pmos w=4u l=0.4u
XTN2  n2   g2 n3 vss  sg13_hv_nmos w=2u l=0.45u
XTP2  n2   b2 n3 vdda sg13_hv_pmos w=4u l=0.4u
RN1   n1   vss 20k
RN2   n2   vss 20k
RN3   n3   vss 20k
XDS   ctl  gs bs vddl vdda vss                vitora_swdrv
XDX   ctl  gx bx vddl vdda vss                vitora_swdrv
XPOL  inp  inn a1 a2 gs bs gx bx vdda vss     vitora_polmux
RINP  inp  vss 10k
RINN  inn  vss 10k
RA1   a1   vss 1meg
RA2   a2   vss 1meg
.ends switch_set

* ------------------------------------------------------------------------------
* Stimuli
* ------------------------------------------------------------------------------

.param tramp = 10u
.param edge  = 2n
.param toff  = 60u
.param tlate = 30u

VCM   vcm_src 0 1.25
RCM   vcm_src vcm 1k

* reference, solved from a nodeset
VDDR  vdda_r  0 {vdd}
VDDBR vddb_r  0 {vdd}
VDLR  vddl_r  0 {vddl}
RENR  vddl_r  ctl_r 100
XREF  ctl_r vcm vddl_r vdda_r vddb_r 0 startup_case
.nodeset v(xref.en)={vdd} v(xref.enb)=0

* case a, en follows vddl through the ramp
VSA   vdda_a_src 0 pwl(0 0 {tramp} {vdd})
VLA   vddl_a_src 0 pwl(0 0 {tramp} {vddl})
RSA   vdda_a_src vdda_a 1
RLA   vddl_a_src vddl_a 1
RENA  vddl_a ctl_a 100
XCA   ctl_a vcm vddl_a vdda_a vdda_a 0 startup_case

* case b, en rises at the end of the ramp
VSB   vdda_b_src 0 pwl(0 0 {tramp} {vdd})
VLB   vddl_b_src 0 pwl(0 0 {tramp} {vddl})
VENB  ctl_b_src  0 pwl(0 0 {tramp} 0 {tramp+edge} {vddl})
RSB   vdda_b_src vdda_b 1
RLB   vddl_b_src vddl_b 1
RENB  ctl_b_src  ctl_b  100
XCB   ctl_b vcm vddl_b vdda_b vdda_b 0 startup_case

* case c, as case a until en falls at toff
* The bias has a supply source of its own here, so its off current can be read.
VSC   vdda_c_src 0 pwl(0 0 {tramp} {vdd})
VSCB  vddb_c_src 0 pwl(0 0 {tramp} {vdd})
VLC   vddl_c_src 0 pwl(0 0 {tramp} {vddl})
VENC  ctl_c_src  0 pwl(0 0 {tramp} {vddl} {toff} {vddl} {toff+edge} 0)
RSC   vdda_c_src vdda_c 1
RSCB  vddb_c_src vddb_c 1
RLC   vddl_c_src vddl_c 1
RENC  ctl_c_src  ctl_c  100
XCC   ctl_c vcm vddl_c vdda_c vddb_c 0 startup_case

* case d, vddl held at 0 while vdda ramps
* Every driver input is at 0 V, as an unpowered sequencer leaves it.
VSD   vdda_d_src 0 pwl(0 0 {tramp} {vdd})
RSD   vdda_d_src vdda_d 1
RLD   0 vddl_d 1
RCTD  0 ctl_d 100
XCD   ctl_d vcm vddl_d vdda_d vdda_d 0 startup_case
XSWD  ctl_d vddl_d vdda_d 0 switch_set

* case e, vddl ramps after vdda is up
VSE   vdda_e_src 0 pwl(0 0 {tramp} {vdd})
VLE   vddl_e_src 0 pwl(0 0 {tlate} 0 {tlate+tramp} {vddl})
RSE   vdda_e_src vdda_e 1
RLE   vddl_e_src vddl_e 1
RCTE  0 ctl_e 100
XCE   ctl_e vcm vddl_e vdda_e vdda_e 0 startup_case
XSWE  ctl_e vddl_e vdda_e 0 switch_set

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Unpowered latch and inverter nodes have almost no conductance at -40 C, and
* the slow run spent 15 minutes factoring the matrix. 1 Tohm from every node
* ends that. It adds about 0.1 nA to idd_off_ua and changes the row figures
* only in their last digits.
.option rshunt=1e12
.option klu

.control

* reference operating point
op
let iref     = i(v.xref.vam1)
let iref2    = i(v.xref.vam2)
let icore    = -i(vddbr)
let ib1_r    = v(xref.ib1)
let en_r     = v(xref.en)
let enb_r    = v(xref.enb)
let vdda_r   = v(vdda_r)
let ibias_ua  = 1e6*iref
let ib2_ua    = 1e6*iref2
let idd_core_ua = 1e6*icore
let idd_bias_ua = 1e6*(icore + iref + iref2)
let ref_ok   = (iref gt 1u) & (iref2 gt 1u) & (en_r gt 0.9*vdda_r) & (enb_r lt 0.1*vdda_r)
echo "ibias_ua = $&ibias_ua"
echo "ib2_ua = $&ib2_ua"
echo "idd_core_ua = $&idd_core_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "ref_ib1_v = $&ib1_r"
echo "ref_ok = $&ref_ok"
let ihalf    = 0.5*iref
let ilow     = 0.01*iref
let vhalf    = 0.5*vdda_r
set iref_s   = "$&iref"
set iref2_s  = "$&iref2"
set ihalf_s  = "$&ihalf"
set ilow_s   = "$&ilow"
set vhalf_s  = "$&vhalf"
set ok_s     = "$&ref_ok"

* supply ramps
save i(v.xca.vam1) i(v.xca.vam2) i(v.xcb.vam1) i(v.xcb.vam2)
save i(v.xcc.vam1) i(vscb) v(xca.en) v(xcb.en) v(xcc.en)
save i(v.xcd.vam1) i(v.xce.vam1)
save v(vdda_d) v(xswd.g1) v(xswd.b1) v(xswd.g2) v(xswd.b2)
save v(xswd.gs) v(xswd.bs) v(xswd.gx) v(xswd.bx)
save v(vdda_e) v(xswe.g1) v(xswe.b1) v(xswe.g2) v(xswe.b2)
save v(xswe.gs) v(xswe.bs) v(xswe.gx) v(xswe.bx)
* A 10 ns ceiling on the step took 8,500 points and 270 s at typical, 100 ns
* took 1,500 points and gave the same figures within 1 %. Every edge is a
* source breakpoint, so the solver still steps finely there.
tran 10n 80u 0 100n

meas tran a_max max i(v.xca.vam1) from=50u to=80u
meas tran a_min min i(v.xca.vam1) from=50u to=80u
meas tran a2_max max i(v.xca.vam2) from=50u to=80u
meas tran a2_min min i(v.xca.vam2) from=50u to=80u
meas tran b_max max i(v.xcb.vam1) from=50u to=80u
meas tran b_min min i(v.xcb.vam1) from=50u to=80u
meas tran b2_max max i(v.xcb.vam2) from=50u to=80u
meas tran b2_min min i(v.xcb.vam2) from=50u to=80u
* A bias that never starts leaves the turn-on times at -1, so a failed start
* still gives the settling figures.
let a_on  = -1
let b_on  = -1
let c_off = -1
meas tran a_on when i(v.xca.vam1)=$ihalf_s rise=1
meas tran b_on when i(v.xcb.vam1)=$ihalf_s rise=1
meas tran b_en when v(xcb.en)=$vhalf_s rise=last
meas tran c_en when v(xcc.en)=$vhalf_s fall=1
meas tran c_off when i(v.xcc.vam1)=$ilow_s fall=last
meas tran c_ib find i(v.xcc.vam1) at=80u
meas tran c_idd find i(vscb) at=80u

* A failed measure or let keeps the value it had, so these start failing.
let d_ib     = 1
let e_ib     = 1
let d_closed = 1000
let e_closed = 1000
* The ammeter also carries the charge of the ib1 node while vdda ramps, 10 to
* 20 nA on the extraction, so these are upper bounds of the bias current.
meas tran d_ib max i(v.xcd.vam1) from=0 to=80u
meas tran e_ib max i(v.xce.vam1) from=0 to=80u

* A switch counts as closed if its nmos gate rises above half of vdda or its
* pmos gate falls below it. The count starts once vdda passes 0.5 V, since
* below that the driver's gates are not logic levels yet.
let d_live = v(vdda_d) gt 0.5
let e_live = v(vdda_e) gt 0.5
let d_half = 0.5*v(vdda_d)
let e_half = 0.5*v(vdda_e)
foreach sw 1 2 s x
  let d_on_$sw = d_live and ((v(xswd.g$sw) gt d_half) or (v(xswd.b$sw) lt d_half))
  let e_on_$sw = e_live and ((v(xswe.g$sw) gt e_half) or (v(xswe.b$sw) lt e_half))
end
let d_closed = vecmax(d_on_1) + vecmax(d_on_2) + vecmax(d_on_s) + vecmax(d_on_x)
let e_closed = vecmax(e_on_1) + vecmax(e_on_2) + vecmax(e_on_s) + vecmax(e_on_x)

* figures
let iref = $iref_s
let iref2 = $iref2_s
let ref_ok = $ok_s
let err_a1 = max(abs(a_max - iref), abs(a_min - iref))/iref
let err_a2 = max(abs(a2_max - iref2), abs(a2_min - iref2))/iref2
let err_b1 = max(abs(b_max - iref), abs(b_min - iref))/iref
let err_b2 = max(abs(b2_max - iref2), abs(b2_min - iref2))/iref2
let err_a = max(err_a1, err_a2)
let err_b = max(err_b1, err_b2)
let settle_a_pct = 100*err_a
let settle_b_pct = 100*err_b
let settle_err_pct = 100*max(err_a, err_b)
* A reference that is not the intended state makes the deviation meaningless,
* so it fails the figure outright.
if ref_ok eq 0
  let settle_err_pct = 1000
end
let ioff_ua = 1e6*c_ib
let idd_off_ua = -1e6*c_idd
echo "settle_a_pct = $&settle_a_pct"
echo "settle_b_pct = $&settle_b_pct"
echo "settle_err_pct = $&settle_err_pct"
if a_on gt 0
  let t_on_a_us = 1e6*a_on
  echo "t_on_a_us = $&t_on_a_us"
else
  echo "case a: the bias never reached half its current"
end
if b_on gt 0
  let t_on_b_ns = 1e9*(b_on - b_en)
  echo "t_on_b_ns = $&t_on_b_ns"
else
  echo "case b: the bias never reached half its current"
end
if c_off gt 0
  let t_off_ns = 1e9*(c_off - c_en)
  echo "t_off_ns = $&t_off_ns"
else
  echo "case c: the bias current never fell below 1 %"
end
echo "ioff_ua = $&ioff_ua"
echo "idd_off_ua = $&idd_off_ua"

* without vddl
let unpowered_d_bias_pct = 100*d_ib/iref
let unpowered_e_bias_pct = 100*e_ib/iref
let unpowered_bias_pct   = max(unpowered_d_bias_pct, unpowered_e_bias_pct)
let unpowered_closed     = d_closed + e_closed
echo "unpowered_d_bias_pct = $&unpowered_d_bias_pct"
echo "unpowered_e_bias_pct = $&unpowered_e_bias_pct"
echo "unpowered_bias_pct = $&unpowered_bias_pct"
echo "unpowered_d_closed = $&d_closed"
echo "unpowered_e_closed = $&e_closed"
echo "unpowered_closed = $&unpowered_closed"
.endc

.end
