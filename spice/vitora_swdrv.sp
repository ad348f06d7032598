* ==============================================================================
* vitora_swdrv.sp   Switch driver with level shifter and dead time
* ==============================================================================

.subckt vitora_swdrv in g gb vddl vdda vss

* ------------------------------------------------------------------------------
* Input inverter on vddl
* ------------------------------------------------------------------------------

XMI1  inb  in   vss   vss   sg13_lv_nmos w=1u   l=0.13u   ; thin oxide, vddl only
XMI2  inb  in   vddl  vddl  sg13_lv_pmos w=2u   l=0.13u   ; drives one latch gate

* ------------------------------------------------------------------------------
* Level shifter latch
* ------------------------------------------------------------------------------

* The pull-downs see only vddl on their gates, so they are made wide and the
* cross-coupled loads long. At sf, -40 C, 3.6 V and 1.08 V a pull-down sinks
* 7.7 times the current of a fully on load at half supply.
XML1  xb   in   vss   vss   sg13_hv_nmos w=8u   l=0.45u   ; 1.08 V gate, wins over XML3
XML2  x    inb  vss   vss   sg13_hv_nmos w=8u   l=0.45u   ; 1.08 V gate, wins over XML4
XML3  xb   x    vdda  vdda  sg13_hv_pmos w=1u   l=4u      ; weak load, ratioed
XML4  x    xb   vdda  vdda  sg13_hv_pmos w=1u   l=4u      ; weak load, ratioed

* Without vddl both pull-downs are off. XMU1 then lifts xb and XMU2 clears x,
* so the switch opens and the bias stays off. XCU makes xb follow a fast vdda
* ramp, before XMU1 has any current. XMU1 draws 0.3 uA while the driver is high.
* It is four series sections of 25 um, so that it fits beside the resistor.
XMU1A up1  vss  vdda  vdda  sg13_hv_pmos w=0.3u l=25u     ; always on, 100 um in all
XMU1B up2  vss  up1   vdda  sg13_hv_pmos w=0.3u l=25u
XMU1C up3  vss  up2   vdda  sg13_hv_pmos w=0.3u l=25u
XMU1D xb   vss  up3   vdda  sg13_hv_pmos w=0.3u l=25u
XMU2  x    xb   vss   vss   sg13_hv_nmos w=0.5u l=1u      ; off once xb falls, before x rises
XCU   xb   vdda             cap_cmim     w=5u   l=5u      ; about 40 fF, xb rides the ramp

* ------------------------------------------------------------------------------
* Buffers
* ------------------------------------------------------------------------------

XMB1  xn   x    vss   vss   sg13_hv_nmos w=1u   l=0.45u   ; light load on latch node
XMB2  xn   x    vdda  vdda  sg13_hv_pmos w=2u   l=0.4u
XMB3  xp   xn   vss   vss   sg13_hv_nmos w=1u   l=0.45u
XMB4  xp   xn   vdda  vdda  sg13_hv_pmos w=2u   l=0.4u

* ------------------------------------------------------------------------------
* Closing delay
* ------------------------------------------------------------------------------

* Only the rising edge of xd is used, so the closing edge alone is delayed.
* XCD returns to vdda, so rc starts at vdda and xd low (open) while vdda ramps.
* XRD is drawn in six stripes (b = 5) of the same 88 um effective length, and
* l is the length of one stripe, as the PCell takes it.
XRD   xn   rc   vss         rppd         w=0.5u l=14.06u b=5 ; 45 kohm, RC 12 ns
XCD   rc   vdda             cap_cmim     w=8.19u l=17.19u ; 0.212 pF, dead time against error area
XMD1  xd   rc   vss   vss   sg13_hv_nmos w=1u   l=1u      ; long, limits crowbar on slow edge
XMD2  xd   rc   vdda  vdda  sg13_hv_pmos w=2u   l=1u

* ------------------------------------------------------------------------------
* Gate outputs
* ------------------------------------------------------------------------------

XMN1  gb   xp   mid   vss   sg13_hv_nmos w=2u   l=0.45u   ; nand, closing path
XMN2  mid  xd   vss   vss   sg13_hv_nmos w=2u   l=0.45u
XMN3  gb   xp   vdda  vdda  sg13_hv_pmos w=4u   l=0.4u    ; opening edge, fast
XMN4  gb   xd   vdda  vdda  sg13_hv_pmos w=4u   l=0.4u
XMO1  g    gb   vss   vss   sg13_hv_nmos w=2u   l=0.45u   ; opening edge, fast
XMO2  g    gb   vdda  vdda  sg13_hv_pmos w=4u   l=0.4u

* While vdda ramps without vddl nothing drives g until vdda passes about
* 0.7 V, and the drawn output wiring let g follow vdda to just above half
* of it. XCG loads g towards vss, so the switch stays open in that window.
XCG   vss  g    vss   vss   sg13_hv_nmos w=0.8u l=6.2u    ; 5 um2 of gate, where 4 fF sufficed

.ends vitora_swdrv
