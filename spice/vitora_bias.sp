* ==============================================================================
* vitora_bias.sp   Constant-gm bias reference with start-up and power-down
* ==============================================================================

.subckt vitora_bias en enb ib1 ib2 vdda vss

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------

XMN1  ngate ngate vss   vss   sg13_hv_nmos w=4u    l=2u          ; 10 uA diode, unit of every sink
XMN2  pgate ngate nsrc  vss   sg13_hv_nmos w=4u    l=2u    m=4   ; four units about XMN1, K = 4
XR1A  nsrc  rmid  vss         rppd         w=1u    l=28u         ; two halves of 14.7 kohm, sets 10 uA
XR1B  rmid  vss   vss         rppd         w=1u    l=28u
XMP1  ngate pgate vdda  vdda  sg13_hv_pmos w=2u    l=2u    m=2   ; 10 uA, long for output resistance
XMP2  pgate pgate vdda  vdda  sg13_hv_pmos w=2u    l=2u    m=2   ; halves placed ABBA with XMP1

* ------------------------------------------------------------------------------
* Output sinks
* ------------------------------------------------------------------------------

XMO1  ib1   ngate vss   vss   sg13_hv_nmos w=4u    l=2u          ; 10 uA, copy of XMN1
XMO2  ib2   ngate vss   vss   sg13_hv_nmos w=4u    l=2u          ; 10 uA, copy of XMN1

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The sense pull-up has its own diode, so it never draws on the core. With its
* gate on ngate it passes tens of nA once the core runs, under 1% of the bias.
XMS1  top   enb   vdda  vdda  sg13_hv_pmos w=0.3u  l=1u          ; opens the pull-up when off
XMS2  drop  drop  top   vdda  sg13_hv_pmos w=0.3u  l=20u         ; diode, one Vsg off the pull-up
XMS3A sense ngate mid   vdda  sg13_hv_pmos w=0.3u  l=25u         ; weak pull-up, about 50 nA at start
XMS3B mid   ngate drop  vdda  sg13_hv_pmos w=0.3u  l=25u         ; second half, 50 um would not fit
XMS4  sense ngate vss   vss   sg13_hv_nmos w=1u    l=2u          ; quarter unit, pulls sense low
XMS5  pgate sense ngate vss   sg13_hv_nmos w=0.5u  l=2u          ; drive, pgate into ngate

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

XMD1  pgate en    vdda  vdda  sg13_hv_pmos w=0.5u  l=1u          ; mirror gates to vdda
XMD2  ngate enb   vss   vss   sg13_hv_nmos w=0.5u  l=1u          ; core and sinks off
XMD3  sense enb   vss   vss   sg13_hv_nmos w=0.5u  l=1u          ; drive held off

.ends vitora_bias
