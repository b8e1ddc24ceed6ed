* lf (behavioural stand-in, bench-only): third-order passive filter with ideal parts.
* Ports as the leaf: vctrl vtune vss. Values: the kit sizes of ip/lf.sp at tt (tools/loop_design.py,
* kit_R1 .. kit_C3), without the leaf's wire loads.
.subckt lf vctrl vtune vss
R1 vctrl n1 12.074k
C1 n1 vss 122.24p
C2 vctrl vss 2.038p
R3 vctrl vtune 6.036k
C3 vtune vss 2.038p
.ends lf
