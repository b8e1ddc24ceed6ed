* pfd: tri-state phase-frequency detector of kit flip-flops, AND reset with a delay set mainly by an
*   n-diffusion resistor into a MOS capacitor; the outputs are gated by the reset, so the pulse does
*   not wait for the flip-flops' reset; the kit cells are sky130_fd_sc_hd subcircuits, whose netlist
*   the deck or top level includes.
* Ports: vdd vss | ref 100 MHz, fb from retime: 1.8 V CMOS in | up (ref leads), dn (fb leads) and
*   their complements upb, dnb: 1.8 V CMOS out to the pump's switch gates (~14 fF + 60 um each).
.subckt pfd vdd vss ref fb up upb dn dnb

* ---- tie-high for the flip-flops' D (a tie cell, as a static input is tied)
Xtie vss vss vdd vdd d_hi tie_lo sky130_fd_sc_hd__conb_1

* ---- clock buffers: two inverters each, inv_1 then inv_2 (inv_2 drives the flip-flop's CLK pin)
Xbr1 ref vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_1   $ ref and fb through equal buffers: no static phase offset
Xbr2 ref_n vss vss vdd vdd ref_ck sky130_fd_sc_hd__inv_2
Xbf1 fb vss vss vdd vdd fb_n sky130_fd_sc_hd__inv_1
Xbf2 fb_n vss vss vdd vdd fb_ck sky130_fd_sc_hd__inv_2

* ---- the two state flip-flops (D = 1, asynchronous reset)
Xffu ref_ck d_hi rst_b vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
Xffd fb_ck d_hi rst_b vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1

* ---- reset: rst_d = NAND(qu, qd) with an n-diffusion resistor in its pull-down and a MOS capacitor
*      on its output; an inverter with a low-Vt pfet reads the ramp, a second sharpens it to rst_b,
*      which gates the outputs at once (ending the pulse) and clears the flip-flops. rst_d rises
*      again, through the pull-ups alone, only when a flip-flop's Q has fallen, so the flip-flops' own
*      reset lengthens rst_b, not the pulse on up and dn. Why: the first cut's delay of plain gates
*      gave 313.7 / 159.5 ps at ss / ff, a spread of 2x against the window's 2x (pfet edges move most:
*      an inverter's tplh 73.9 / 48.5 ps at ss / ff, tphl 50.5 / 44.9, kit delay tables); the resistor
*      and the oxide capacitor move the other way, and a low-Vt pfet reads the ramp alike at both.
*      Figures beside the devices: the pfd_reset deck with one change from this cut (schematic, the
*      pump as load); this cut gives 230.2 / 221.3 ps (up / dn) at ss, 204.2 / 198.2 at ff.
XMP_r1 rst_d qu vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset NAND pull-ups: no resistor, so the release stays fast (the flip-flops armed well within a period)
XMP_r2 rst_d qd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR_d rst_d nr1 vss sky130_fd_pr__res_generic_nd W=0.3 L=14  $ the delay: about 5.3 kohm (tt), 4.6 at ss, 6.4 at ff in the kit's models (+1.4e-3/K, +-10 % with the passives, the width +-22.5 nm with the fet corner): it runs against the gates; L = 14 centres ss and ff in 170..280 ps (L = 12: 211.8 / 187.1 ps up at ss / ff)
XMN_r1 nr1 qu nr2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ stack wide, so its on-resistance (which spreads as the gates do) is a small part of the resistor's
XMN_r2 nr2 qd vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ same; the resistor sets the current, so which state comes last hardly matters
XMC_d vss rst_d vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ MOS capacitor, about 17 fF of oxide, in inversion from vdd down to the read-out's threshold: the oxide is 7 % thicker at ss than at ff, so it is smaller there; a MIM of the same value (2.9 um sides, 15 % high at ss) gave 263.8 / 202.2 ps up at ss / ff; without it 100 / 80 ps runts at ss (up / dn), up peaking at 1.03 V
XMN_d2 rst_dn rst_d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read-out inverter: weak nfet, so it trips high on the falling ramp
XMP_d2 rst_dn rst_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ read-out pfet, low Vt (the kit bins it from L = 0.35): at |VGS| 0.9 V it carries 14.9 / 41.0 uA/um at ss / ff, a std pfet 0.50 / 34.2 (kit tables, |VDS| 0.9 V), so it trips at about the same point of the ramp at both; a std pfet of 1.68 um here gave 300.6 / 225.3 ps up at ss / ff
XMN_d3 rst_b rst_dn vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives both RESET_B pins, both output gates' 2.52 um pfets and 40 um: 2x the first cut, so the plain gates keep a small share of the delay
XMP_d3 rst_b rst_dn vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ 1.5x nfet: the release edge is not in the pulse

* ---- output gates and drivers: x = NAND(q, rst_b); up = NOT(pass(x)), upb = NOT(NOT(x))
XMP_gu1 xu qu vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output NAND: pull-ups in parallel
XMP_gu2 xu rst_b vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ the pull-up that ends the pulse: 3x the first cut, whose 0.84 um edge took 134 ps of the pulse at ss, 66 at ff; at 0.84 um here 362.7 / 260.1 ps up at ss / ff
XMN_gu1 xu qu nug vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output NAND: stack of two, 2x width
XMN_gu2 nug rst_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ rst_b at the bottom: the input that ends the pulse
XMN_au xu_n xu vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ first inverter of the true-complement pair
XMP_au xu_n xu vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2x the nfet for equal edges
XMN_tu xu_d vdd xu vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ always-on pass gate: one inverter delay, no inversion, so up and upb cross together
XMP_tu xu_d vss xu vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass gate, pfet half
XMN_bu upb xu_n vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ upb driver: the pump switch gate (~14 fF) + 8 fF of wire; 1.3/2.6 um so the pulse reaches full swing (0.65/1.3 peaked at 1.16 V into 28 fF)
XMP_bu upb xu_n vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ 2x the nfet
XMN_cu up xu_d vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ up driver: same as the upb driver
XMP_cu up xu_d vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ 2x the nfet
XMP_gd1 xd qd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output NAND: pull-ups in parallel
XMP_gd2 xd rst_b vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ the pull-up that ends the pulse: 3x the first cut, whose 0.84 um edge took 134 ps of the pulse at ss, 66 at ff; at 0.84 um here 362.7 / 260.1 ps up at ss / ff
XMN_gd1 xd qd ndg vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output NAND: stack of two, 2x width
XMN_gd2 ndg rst_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ rst_b at the bottom: the input that ends the pulse
XMN_ad xd_n xd vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ first inverter of the true-complement pair
XMP_ad xd_n xd vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2x the nfet for equal edges
XMN_td xd_d vdd xd vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ always-on pass gate: one inverter delay, no inversion, so dn and dnb cross together
XMP_td xd_d vss xd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass gate, pfet half
XMN_bd dnb xd_n vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ dnb driver: the pump switch gate (~14 fF) + 8 fF of wire; 1.3/2.6 um so the pulse reaches full swing (0.65/1.3 peaked at 1.16 V into 28 fF)
XMP_bd dnb xd_n vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ 2x the nfet
XMN_cd dn xd_d vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ dn driver: same as the dnb driver
XMP_cd dn xd_d vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ 2x the nfet

* ---- wire loads (0.1 fF/um, met1/met2)
Cw_ref ref_ck vss 3f      $ 30 um: clock buffer to flip-flop
Cw_fb fb_ck vss 3f        $ 30 um
Cw_qu qu vss 4f           $ 40 um: flip-flop to NANDs
Cw_qd qd vss 4f           $ 40 um
Cw_rstd rst_d vss 3f      $ 30 um: reset NAND to the reset buffer
Cw_rstb rst_b vss 4f      $ 40 um: reset buffer to both flip-flops
Cw_up up vss 6f           $ 60 um: to the pump
Cw_upb upb vss 6f         $ 60 um
Cw_dn dn vss 6f           $ 60 um
Cw_dnb dnb vss 6f         $ 60 um
.ends pfd
