* Netlist of a loop run with the core extracted, cut down for the load reader
* vitora_ring, extracted by Magic
.subckt vitora_ring f1 sp s1 s2 f2 sn vdda vss
Cw0 f1 vss 10f
Cw1 f1 s1 2f
Cw2 sp vss 5f
Cw3 s1 vss 3f
Cw4 s2 vss 3f
Cw5 f2 vss 10f
Cw6 sn vss 5f
Cw7 f2 s2 2f
.ends
* vitora_opamp, extracted by Magic
.subckt vitora_opamp inp inn out ibias vdda vss
Cw0 out vss 4f
Cw1 inn vss 1f
Cw2 inp vss 1f
.ends
* vitora_polmux, extracted by Magic
.subckt vitora_polmux inp inn a1 a2 gs bs gx bx vdda vss
Cw0 a1 vss 2f
Cw1 a2 vss 2f
.ends
* vitora_core, extracted by Magic
.subckt vitora_core inp inn outp outn vdda vddl vss
Cw0 f1 vss 30f
Cw1 f1 s1 2f
Cw2 f1__1 vss 1f
Cw3 outp vss 25f
Cw4 s1 vss 12f
Cw5 s2 vss 14f
Cw6 f2 vss 31f
Cw7 outn vss 26f
Cw8 f2 s2 2f
Cw9 a1 vss 9f
Cw10 a2 vss 9f
Cw11 f1 f1 5f
.ends
