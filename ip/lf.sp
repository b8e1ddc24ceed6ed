* lf: third-order passive loop filter of kit parts (type-II loop with one extra pole).
* Ports: vctrl (from cp), vtune (to vco and vwin), vss.
*   R1 in series with C1 from vctrl to vss; C2 from vctrl to vss; R3 from vctrl to vtune; C3 vtune to vss.
* Values from tools/loop_design.py (linear model of the loop; loop targets of the block interfaces):
*   Icp = 300 uA, |Kvco| = 25 MHz/V, N = 24.5, fref = 100 MHz. The script keeps, of its trials with
*   phase margin >= 60 deg, bandwidth 1.0 MHz and peaking <= 2.0 dB at every gain and RC extreme,
*   the one with the least capacitance, with C2 and C3 each >= 2 pF so that the pump's drains on
*   vctrl and the oscillator's varactor wells on vtune (about 0.3 and 0.5 pF) do not move the poles.
*   Model figures (script run, linear model): crossover 0.633 MHz, phase margin 63.0 deg, closed-loop
*   -3 dB bandwidth 1.000 MHz, peaking 1.14 dB; zero 105 kHz; third pole 7.59 MHz = 12 x crossover;
*   over the extremes (Kvco +-20 %, N 24.4..25.6, Icp x R1 +-15 %, R and C +-15 %): bandwidth
*   0.64..1.40 MHz, peaking <= 1.86 dB, phase margin >= 55.7 deg; R1 and R3 thermal jitter 51 fs.
* Parts: resistors res_high_po W = 0.69 um (R1 the same type and width as the pump's R0, so that
*   Icp x R1 holds over corners); R(L) = 409 ohm (head) + 471 ohm/um x (L + 0.247 um) at tt.
*   Capacitors cap_mim_m3_1, 2.06 fF/um2 at tt (+13.6 % at cap high, -12.6 % at cap low).
*   C1 is MIM, not MOS: the node sits anywhere in 0.4..1.3 V, where an nfet or pfet capacitor to vss
*   would be near or below its threshold (capacitance falling by half or more); 109 pF of MIM is
*   about 0.053 mm2 and lies above active circuits on metal 3/4.
.subckt lf vctrl vtune vss
XR1 vctrl n1 vss sky130_fd_pr__res_high_po W=0.69 L=28.26   $ R1 = 13.84 kohm: sets the crossover (|G(fc)| = 1)
* C1 = 109.1 pF as 8 plates of 81.4 x 81.4 um (13.6 pF each): zero at 1/(2 pi R1 C1) = 105 kHz
XC1a n1 vss sky130_fd_pr__cap_mim_m3_1 W=81.4 L=81.4
XC1b n1 vss sky130_fd_pr__cap_mim_m3_1 W=81.4 L=81.4
XC1c n1 vss sky130_fd_pr__cap_mim_m3_1 W=81.4 L=81.4
XC1d n1 vss sky130_fd_pr__cap_mim_m3_1 W=81.4 L=81.4
XC1e n1 vss sky130_fd_pr__cap_mim_m3_1 W=81.4 L=81.4
XC1f n1 vss sky130_fd_pr__cap_mim_m3_1 W=81.4 L=81.4
XC1g n1 vss sky130_fd_pr__cap_mim_m3_1 W=81.4 L=81.4
XC1h n1 vss sky130_fd_pr__cap_mim_m3_1 W=81.4 L=81.4
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=32.5 L=32.5       $ C2 = 2.18 pF = C1/50: pole at 5.4 MHz, ripple of the pump pulses
XR3 vctrl vtune vss sky130_fd_pr__res_high_po W=0.69 L=19.29 $ R3 = 9.61 kohm: with C3, third pole 7.6 MHz = 12 x crossover
XC3 vtune vss sky130_fd_pr__cap_mim_m3_1 W=32.5 L=32.5       $ C3 = 2.18 pF (>= 2 pF floor)
Cw_n1 n1 vss 30f        $ 300 um: R1 to the C1 plates
Cw_vtune vtune vss 10f  $ 100 um: to the oscillator
.ends lf
