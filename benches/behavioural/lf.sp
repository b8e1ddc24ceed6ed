* lf (behavioural stand-in, bench-only): third-order passive filter with ideal parts.
* Ports as the leaf: vctrl vtune vss. Values from an early run of the loop design script
* (tools/loop_design.py at Icp 300 uA, |Kvco| 25 MHz/V, N 24.5, which then printed bandwidth 1.0 MHz,
* phase margin 70.5 deg); the script has since moved on, and ip/lf.sp holds the design's values.
.subckt lf vctrl vtune vss
R1 vctrl n1 14.92k
C1 n1 vss 89.02p
C2 vctrl vss 1.113p
R3 vctrl vtune 66.31k
C3 vtune vss 0.278p
.ends lf
