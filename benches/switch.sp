* vitora switch driver testbench
* ==============================================================================
* switch.sp   Break-before-make test of two switch drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and stimuli
* ------------------------------------------------------------------------------

.param period = 15.625u
.param edge   = 2n
.param tfirst = 4u

VDDA  vdda 0 {vdd}
VDDL  vddl 0 {vddl}

* Each clock edge is ten segments of 0.2 ns, so the solver steps through the
* kit flip-flop's switching. With one 2 ns segment the runs stopped at clk_in
* (timestep too small) at one corner or another, whatever its load or the
* integration order.
VCLK  clk_src 0 pwl(0 0 0.2n {0.1*vddl} 0.4n {0.2*vddl} 0.6n {0.3*vddl}
+ 0.8n {0.4*vddl} 1n {0.5*vddl} 1.2n {0.6*vddl} 1.4n {0.7*vddl} 1.6n {0.8*vddl}
+ 1.8n {0.9*vddl} 2n {vddl} {period/2} {vddl} {period/2+0.2n} {0.9*vddl}
+ {period/2+0.4n} {0.8*vddl} {period/2+0.6n} {0.7*vddl} {period/2+0.8n} {0.6*vddl}
+ {period/2+1n} {0.5*vddl} {period/2+1.2n} {0.4*vddl} {period/2+1.4n} {0.3*vddl}
+ {period/2+1.6n} {0.2*vddl} {period/2+1.8n} {0.1*vddl} {period/2+2n} 0 {period} 0)
+ r=0 td={tfirst}
* The reset is released in ten segments too. With one 2 ns segment the run
* with the drawn driver stopped at 2.0006 us at typical (timestep too small
* at clk_in), and with one 20 ns segment at 2.0118 us at slow (at rstb).
VRST  rst_src 0 pwl(0 0 2u 0 2.0002u {0.1*vddl} 2.0004u {0.2*vddl} 2.0006u {0.3*vddl}
+ 2.0008u {0.4*vddl} 2.001u {0.5*vddl} 2.0012u {0.6*vddl} 2.0014u {0.7*vddl}
+ 2.0016u {0.8*vddl} 2.0018u {0.9*vddl} 2.002u {vddl})
RCLK  clk_src clk_in 1k
RRST  rst_src rstb 1k

* Without these wire estimates the runs at fast and at sf stopped on a clock
* falling edge (timestep too small at clk_in).
CCLK  clk_in 0 10f
CRST  rstb 0 10f

* ------------------------------------------------------------------------------
* Toggle flip-flop
* ------------------------------------------------------------------------------

XCKB  clk clk_in vddl 0 sg13g2_buf_1
XFF   q qn clk qn rstb vddl 0 sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------

* Driver a models F1 at node k, which opens when q falls. Driver b models F2
* at the same node, which closes on that edge.
XDA   q  gate_a gateb_a vddl vdda 0 vitora_swdrv
XDB   qn gate_b gateb_b vddl vdda 0 vitora_swdrv

* ------------------------------------------------------------------------------
* Ring node and switch loads
* ------------------------------------------------------------------------------

VOPA  opa_src 0 1.1
VOPB  opb_src 0 1.4
VMID  mid 0 1.25
XROA  opa_src opa 0 rppd w=1u l=3.9u                   ; op-amp output, 1 kohm
XROB  opb_src opb 0 rppd w=1u l=3.9u
XRU1  mid node 0 rppd w=1u l=77.6u                     ; neighbouring units
XRU2  node mid 0 rppd w=1u l=77.6u
CWN   node 0 50f                                       ; wire estimate

* force switches
XFAN  node gate_a  opa 0    sg13_hv_nmos w=2u l=0.45u
XFAP  node gateb_a opa vdda sg13_hv_pmos w=4u l=0.4u
XFBN  node gate_b  opb 0    sg13_hv_nmos w=2u l=0.45u
XFBP  node gateb_b opb vdda sg13_hv_pmos w=4u l=0.4u

* output sense switches into the sampling load
XSAN  node gate_a  outp 0    sg13_hv_nmos w=2u l=0.45u
XSAP  node gateb_a outp vdda sg13_hv_pmos w=4u l=0.4u
XSBN  node gate_b  outn 0    sg13_hv_nmos w=2u l=0.45u
XSBP  node gateb_b outn vdda sg13_hv_pmos w=4u l=0.4u
XCP   outp 0 cap_cmim w=36.5u l=36.5u                  ; 2 pF
XCN   outn 0 cap_cmim w=36.5u l=36.5u

* An open sense switch leaves its load with no DC path, and the operating
* point then fails. These bleeders give it one and carry under 0.1 nA.
RBP   outp mid 10G
RBN   outn mid 10G

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.option klu

.control
save v(vdda) v(vddl) v(clk) v(gate_a) v(gateb_a) v(gate_b) v(gateb_b) i(vdda)
tran 20n 42u

let vdd_v  = v(vdda)[0]
let vddl_v = v(vddl)[0]
let half   = vdd_v/2
let hl     = vddl_v/2
let v10    = 0.1*vdd_v
let v90    = 0.9*vdd_v
let hi     = 0.95*vdd_v
let lo     = 0.05*vdd_v

* Measures go to /dev/null, so that the log holds only the figures at the end.

* clock edges, q rises on 1 and 3 and falls on 2
meas tran tck1   when v(clk)=hl       rise=1                     > /dev/null
meas tran tck2   when v(clk)=hl       rise=2                     > /dev/null
meas tran tck3   when v(clk)=hl       rise=3                     > /dev/null

* gate crossings at half supply
meas tran ga_r1  when v(gate_a)=half  rise=1                     > /dev/null
meas tran ga_f1  when v(gate_a)=half  fall=1                     > /dev/null
meas tran ga_r2  when v(gate_a)=half  rise=2                     > /dev/null
meas tran gba_f1 when v(gateb_a)=half fall=1                     > /dev/null
meas tran gba_r1 when v(gateb_a)=half rise=1                     > /dev/null
meas tran gba_f2 when v(gateb_a)=half fall=2                     > /dev/null
meas tran gb_f1  when v(gate_b)=half  fall=1                     > /dev/null
meas tran gb_r1  when v(gate_b)=half  rise=1                     > /dev/null
meas tran gb_f2  when v(gate_b)=half  fall=2                     > /dev/null
meas tran gbb_r1 when v(gateb_b)=half rise=1                     > /dev/null
meas tran gbb_f1 when v(gateb_b)=half fall=1                     > /dev/null
meas tran gbb_r2 when v(gateb_b)=half rise=2                     > /dev/null

* opening gates at 10 and 90% of the swing
meas tran gb_s1  when v(gate_b)=v90   fall=1                     > /dev/null
meas tran gb_e1  when v(gate_b)=v10   fall=1                     > /dev/null
meas tran gbb_s1 when v(gateb_b)=v10  rise=1                     > /dev/null
meas tran gbb_e1 when v(gateb_b)=v90  rise=1                     > /dev/null
meas tran ga_s2  when v(gate_a)=v90   fall=1                     > /dev/null
meas tran ga_e2  when v(gate_a)=v10   fall=1                     > /dev/null
meas tran gba_s2 when v(gateb_a)=v10  rise=1                     > /dev/null
meas tran gba_e2 when v(gateb_a)=v90  rise=1                     > /dev/null
meas tran gb_s3  when v(gate_b)=v90   fall=2                     > /dev/null
meas tran gb_e3  when v(gate_b)=v10   fall=2                     > /dev/null
meas tran gbb_s3 when v(gateb_b)=v10  rise=2                     > /dev/null
meas tran gbb_e3 when v(gateb_b)=v90  rise=2                     > /dev/null

* levels from 1 us after each edge
meas tran a_hi1  min v(gate_a)  from={tck1+1u} to={tck2}         > /dev/null
meas tran a_lo2  max v(gate_a)  from={tck2+1u} to={tck3}         > /dev/null
meas tran ab_lo1 max v(gateb_a) from={tck1+1u} to={tck2}         > /dev/null
meas tran ab_hi2 min v(gateb_a) from={tck2+1u} to={tck3}         > /dev/null
meas tran b_lo1  max v(gate_b)  from={tck1+1u} to={tck2}         > /dev/null
meas tran b_hi2  min v(gate_b)  from={tck2+1u} to={tck3}         > /dev/null
meas tran bb_hi1 min v(gateb_b) from={tck1+1u} to={tck2}         > /dev/null
meas tran bb_lo2 max v(gateb_b) from={tck2+1u} to={tck3}         > /dev/null

* supply current over two whole periods
meas tran idd_avg  avg i(vdda) from={tck1-10n} to={tck3-10n}     > /dev/null

* both drivers at their rails after every edge
let flip_a = (a_hi1 gt hi) and (a_lo2 lt lo) and (ab_lo1 lt lo) and (ab_hi2 gt hi)
let flip_b = (b_lo1 lt lo) and (b_hi2 gt hi) and (bb_hi1 gt hi) and (bb_lo2 lt lo)
let flip   = flip_a and flip_b

* delays from the clock edge, worst of each direction
let t_close_ns = 1e9*max(ga_r1-tck1, max(gb_r1-tck2, ga_r2-tck3))
let t_open_ns  = 1e9*max(gb_f1-tck1, max(ga_f1-tck2, gb_f2-tck3))

* dead time from the opening nmos gate to the closing one, at each edge
let dead1       = ga_r1-gb_f1
let dead2       = gb_r1-ga_f1
let dead3       = ga_r2-gb_f2
let dead_min_ns = 1e9*min(dead1, min(dead2, dead3))
let dead_max_ns = 1e9*max(dead1, max(dead2, dead3))

* a switch conducts from its first gate crossing to its last
let open1      = max(gb_f1, gbb_r1)
let close1     = min(ga_r1, gba_f1)
let open2      = max(ga_f1, gba_r1)
let close2     = min(gb_r1, gbb_f1)
let open3      = max(gb_f2, gbb_r2)
let close3     = min(ga_r2, gba_f2)
let overlap_ns = 1e9*max(open1-close1, max(open2-close2, open3-close3))

* turn-off, from the first gate leaving its rail to the last reaching the other
let off1    = max(gb_e1, gbb_e1) - min(gb_s1, gbb_s1)
let off2    = max(ga_e2, gba_e2) - min(ga_s2, gba_s2)
let off3    = max(gb_e3, gbb_e3) - min(gb_s3, gbb_s3)
let toff_ns = 1e9*max(off1, max(off2, off3))

let idd_ua = -1e6*idd_avg

echo "flip = $&flip"
echo "t_close_ns = $&t_close_ns"
echo "t_open_ns = $&t_open_ns"
echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "overlap_ns = $&overlap_ns"
echo "toff_ns = $&toff_ns"
echo "idd_ua = $&idd_ua"
.endc

.end
