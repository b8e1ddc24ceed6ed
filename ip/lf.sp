* lf: third-order passive loop filter (type-II loop, one extra pole) of kit parts; values from
* tools/loop_design.py at the measured gain spread, with the detector's half-period delay.
.subckt lf vctrl vtune vss
XR1 vctrl n1 vss sky130_fd_pr__res_high_po W=0.69 L=24.52  $ R1 = 12.07 kohm (409 + 471/um x (L + 0.247)): sets the crossover; the pump's R0 is the same type and width, so Icp x R1 holds
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 W=29.83 L=29.83 m=68  $ C1 = 122.2 pF, 68 plates of 2.0 fF/um2 x 29.98^2 (<= 30 um a side): zero 108 kHz = crossover / 6; MIM, as a MOS cap loses half its C inside 0.4..1.3 V
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=22.42 L=22.42 m=2  $ C2 = 2.04 pF = C1/60, beside the pump's 0.3 pF: keeps 60 deg at the highest gain with ss passives
XR3 vctrl vtune vss sky130_fd_pr__res_high_po W=0.69 L=11.7  $ R3 = 6.04 kohm: with C3 and the 0.15 pF of the oscillator and vwin, third pole 12 MHz = 19 x crossover
XC3 vtune vss sky130_fd_pr__cap_mim_m3_1 W=22.42 L=22.42 m=2  $ C3 = 2.04 pF: swamps the varactor wells and vwin's gates on vtune
Cw_n1 n1 vss 30f        $ 300 um: R1 to the C1 plates
Cw_vtune vtune vss 10f  $ 100 um: to the oscillator
.ends lf
