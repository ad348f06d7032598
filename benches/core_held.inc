* ==============================================================================
* core_held.inc   vitora_core with its state lines driven from the bench
* ==============================================================================

* State line k is high in held state k. Each switch type takes the line of
* its node less its offset: f1, sp 0; s1 3; s2 4; f2, sn 7.
.param state = 0
Vs0      s0  0  {vddl*(state==0)}
Vs1      s1  0  {vddl*(state==1)}
Vs2      s2  0  {vddl*(state==2)}
Vs3      s3  0  {vddl*(state==3)}
Vs4      s4  0  {vddl*(state==4)}
Vs5      s5  0  {vddl*(state==5)}
Vs6      s6  0  {vddl*(state==6)}
Vs7      s7  0  {vddl*(state==7)}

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
