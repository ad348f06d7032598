* ==============================================================================
* vitora_polmux.sp   Polarity multiplexer of four transmission gates
* ==============================================================================

.subckt vitora_polmux inp inn a1 a2 gs bs gx bx vdda vss

* ------------------------------------------------------------------------------
* Straight
* ------------------------------------------------------------------------------

XMSN1  a1  gs  inp  vss   sg13_hv_nmos w=4u l=0.45u   ; 0.5 to 0.8 kohm at slow, low noise
XMSP1  a1  bs  inp  vdda  sg13_hv_pmos w=8u l=0.4u    ; twice nmos, flat across 1.0 to 1.5 V
XMSN2  a2  gs  inn  vss   sg13_hv_nmos w=4u l=0.45u
XMSP2  a2  bs  inn  vdda  sg13_hv_pmos w=8u l=0.4u

* ------------------------------------------------------------------------------
* Crossed
* ------------------------------------------------------------------------------

XMXN1  a2  gx  inp  vss   sg13_hv_nmos w=4u l=0.45u
XMXP1  a2  bx  inp  vdda  sg13_hv_pmos w=8u l=0.4u
XMXN2  a1  gx  inn  vss   sg13_hv_nmos w=4u l=0.45u
XMXP2  a1  bx  inn  vdda  sg13_hv_pmos w=8u l=0.4u

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------

CWA1   a1  vss  20f
CWA2   a2  vss  20f

.ends vitora_polmux
