* ==============================================================================
* vitora_polmux.sp   Polarity multiplexer of four transmission gates
* ==============================================================================

.subckt vitora_polmux inp inn a1 a2 gs bs gx bx vdda vss

* ------------------------------------------------------------------------------
* Straight
* ------------------------------------------------------------------------------

XMSN1  a1  gs  inp  vss   sg13_hv_nmos w=4u l=0.45u   ; 0.5 to 0.8 kohm at slow, low noise
XMSP1  a1  bs  inp  vdda  sg13_hv_pmos w=8u l=0.4u    ; twice nmos, flat across 1.0 to 1.5 V
XMSN2  a2  gs  inn  vss   sg13_hv_nmos w=4u l=0.45u   ; as XMSN1, one finger so it extracts as one device
XMSP2  a2  bs  inn  vdda  sg13_hv_pmos w=8u l=0.4u    ; as XMSP1, one finger so it extracts as one device

* ------------------------------------------------------------------------------
* Crossed
* ------------------------------------------------------------------------------

XMXN1  a2  gx  inp  vss   sg13_hv_nmos w=4u l=0.45u   ; as XMSN1, so both polarities see one resistance
XMXP1  a2  bx  inp  vdda  sg13_hv_pmos w=8u l=0.4u    ; as XMSP1, so both polarities see one resistance
XMXN2  a1  gx  inn  vss   sg13_hv_nmos w=4u l=0.45u   ; as XMSN1, so both polarities see one resistance
XMXP2  a1  bx  inn  vdda  sg13_hv_pmos w=8u l=0.4u    ; as XMSP1, so both polarities see one resistance

.ends vitora_polmux
