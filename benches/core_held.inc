* ==============================================================================
* core_held.inc   vitora_core with its state lines driven from the bench
* ==============================================================================

* State line k is high in held state k. Each switch type takes the line of
* its node less its offset: f1, sp 0; s1 3; s2 4; f2, sn 7.
Xdut     inp inn outp outn en pols polx
+ s0 s1 s2 s3 s4 s5 s6 s7
+ s0 s1 s2 s3 s4 s5 s6 s7
+ s5 s6 s7 s0 s1 s2 s3 s4
+ s4 s5 s6 s7 s0 s1 s2 s3
+ s1 s2 s3 s4 s5 s6 s7 s0
+ s1 s2 s3 s4 s5 s6 s7 s0
+ vdda vddl 0 vitora_core

* converter sampling load
XCp      outp  0  cap_cmim  w=36.5u  l=36.5u
XCn      outn  0  cap_cmim  w=36.5u  l=36.5u
