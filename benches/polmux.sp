* vitora polarity multiplexer testbench
* ==============================================================================
* polmux.sp   On and off resistance of the polarity multiplexer
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and drivers
* ------------------------------------------------------------------------------

VDDA  vdda 0 {vdd}
VDDL  vddl 0 {vddl}

* Instance s is held straight and instance x crossed.
VHI   hi_src 0 {vddl}
RHI   hi_src hi 1k
RLO   lo 0 1k
XDSS  hi gs_s bs_s vddl vdda 0 vitora_swdrv
XDXS  lo gx_s bx_s vddl vdda 0 vitora_swdrv
XDSX  lo gs_x bs_x vddl vdda 0 vitora_swdrv
XDXX  hi gx_x bx_x vddl vdda 0 vitora_swdrv

* ------------------------------------------------------------------------------
* Test voltages
* ------------------------------------------------------------------------------

* One input sits 10 mV above the common level and every other pin on it, so
* the current in each output source names exactly one switch.
VCM   cm 0 1.25
VPS   inp_s cm 0
VNS   inn_s cm 0
VA1S  a1_s  cm 0
VA2S  a2_s  cm 0
VPX   inp_x cm 0
VNX   inn_x cm 0
VA1X  a1_x  cm 0
VA2X  a2_x  cm 0

XMS   inp_s inn_s a1_s a2_s gs_s bs_s gx_s bx_s vdda 0 vitora_polmux
XMX   inp_x inn_x a1_x a2_x gs_x bs_x gx_x bx_x vdda 0 vitora_polmux

* ------------------------------------------------------------------------------
* Sweeps and figures
* ------------------------------------------------------------------------------

.control
let step = 10m

* baseline, so that junction leakage drops out of every figure
dc VCM 1.0 1.5 0.05
let base_a1s = i(va1s)
let base_a2s = i(va2s)
let base_a1x = i(va1x)
let base_a2x = i(va2x)

* inp raised
alter VPS dc=10m
alter VPX dc=10m
dc VCM 1.0 1.5 0.05
let ron_1  = max(vecmax(step/abs(i(va1s)-dc1.base_a1s)), vecmax(step/abs(i(va2x)-dc1.base_a2x)))
let roff_1 = min(vecmin(step/abs(i(va2s)-dc1.base_a2s)), vecmin(step/abs(i(va1x)-dc1.base_a1x)))

* inn raised
alter VPS dc=0
alter VPX dc=0
alter VNS dc=10m
alter VNX dc=10m
dc VCM 1.0 1.5 0.05
let ron_2  = max(vecmax(step/abs(i(va2s)-dc1.base_a2s)), vecmax(step/abs(i(va1x)-dc1.base_a1x)))
let roff_2 = min(vecmin(step/abs(i(va1s)-dc1.base_a1s)), vecmin(step/abs(i(va2x)-dc1.base_a2x)))

let ron_kohm  = max(dc2.ron_1, ron_2)/1e3
let roff_gohm = min(dc2.roff_1, roff_2)/1e9
echo "ron_kohm = $&ron_kohm"
echo "roff_gohm = $&roff_gohm"
.endc

.end
