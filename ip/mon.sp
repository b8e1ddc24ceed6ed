* mon: quadrature and duty monitor, third cut: the phases rotated over four input lanes, sixteen equal
* routes, chopped symmetric XOR pair, two-pole RC averages, auto-zeroed comparator (preamplifier with
* output offset storage, StrongARM).
* Ports: i ib q qb phases in, 1.8 V CMOS | sel2..sel0, chop, rot static logic | clk: low auto-zeroes,
*   the rising edge decides | ibias 20 uA sunk by bias (ib_mon) | dec 1.8 V CMOS, held from one
*   decision to the next.
* Meaning (the trim engine's): dec = 1 when the selected quantity is above its null, in every one of
*   the four states (chop, rot).
*   sel 0..3: phase X = I, Ib, Q, Qb late against the other pair (lead L, lag G: I's are Qb and Q; Ib's
*   Q and Qb; Q's I and Ib; Qb's Ib and I): XOR(X,G) against XOR(X,L).
*   sel 4..7: duty of I, Ib, Q, Qb above 50 %: the phase against its own complement, made here by the
*   same XOR pair with one pin held (XOR(X,0) = X, XOR(X,1) = not X), design review R3.
* Lanes: cyclic phase index c (I 0, Q 1, Ib 2, Qb 3), rotation r = chop + 2 rot (mod 4). Sixteen pass
*   switches (transmission gates) put phase c on lane (c + r) mod 4. A lane is what the second cut
*   called a phase's input: an inverter, then four routes, one to each pin. The selection decoder
*   works on lanes: the lane of X is c(sel) + r, with c(sel) = 2 sel0 + sel1, so it is fed the rotated
*   bits u1 u0 of that sum and is otherwise the second cut's; lead and lag follow, since a rotation
*   keeps the cyclic order. Duty (sel 4..7) goes through the same rotation.
* Pins of the XOR pair (A, B of XOR a and XOR b), by lane (X, L, G: the lanes carrying them):
*   quadrature  chop 0: Aa X, Ba G, Ab X, Bb L       chop 1: Aa L, Ba X, Ab G, Bb X
*   duty        chop 0: Aa X, Ba 0, Ab X, Bb 1       chop 1: Aa 1, Ba X, Ab 0, Bb X
*   (the pins carry complements: XOR(not X, not Y) = XOR(X, Y); a held pin gives x = X or not X)
*   Chop moves X from the A pins to the B pins and swaps the other pair between the XORs (R2); dec's
*   sense follows chop only, so every offset after the pins (XOR cells, averages, comparator) changes
*   sign with chop and cancels in the mean of the states' searches. Over the four states (chop, rot) =
*   (0,0) (0,1) (1,0) (1,1), r = 0, 2, 1, 3: every lane carries X once, L once and G once (its inverter's
*   terms -2 +1 +1 = 0), and every route (lane, pin) is used once with each sign, so the lanes and
*   routes cancel in the mean of the four searches too. What is left is each phase's own path: its
*   wire and its four pass switches, averaged over the four states (the switches' sizing below).

.subckt mon vdd vss i ib q qb sel2 sel1 sel0 chop rot clk ibias dec

* ---- rotation (static): w_j is high in the state r = j; pass switch (c, l), phase c onto lane l,
* has w_((l - c) mod 4) on its gate. u1 u0 = c(sel) + r: u0 = sel1 xor chop, u1 = sel0 xor rot xor
* (sel1 and chop), the carry from bit 0 ----
XW_0 chop rot vss vss vdd vdd w0 sky130_fd_sc_hd__nor2_1          $ r = 0: chop 0, rot 0
XW_RB rot vss vss vdd vdd rotb sky130_fd_sc_hd__inv_1
XW_CB chop vss vss vdd vdd chopb sky130_fd_sc_hd__inv_1
XW_1 chop rotb vss vss vdd vdd w1 sky130_fd_sc_hd__and2_1         $ r = 1: chop 1, rot 0
XW_2 chopb rot vss vss vdd vdd w2 sky130_fd_sc_hd__and2_1         $ r = 2: chop 0, rot 1
XW_3 chop rot vss vss vdd vdd w3 sky130_fd_sc_hd__and2_1          $ r = 3: chop 1, rot 1
XU_0 sel1 chop vss vss vdd vdd u0 sky130_fd_sc_hd__xor2_1         $ static logic: the kit's xor2's pin asymmetry does not matter here
XU_C sel1 chop vss vss vdd vdd ucy sky130_fd_sc_hd__and2_1
XU_R sel0 rot vss vss vdd vdd ur sky130_fd_sc_hd__xor2_1
XU_1 ur ucy vss vss vdd vdd u1 sky130_fd_sc_hd__xor2_1

* ---- pass switches: transmission gates of low-threshold devices, nfet_01v8_lvt 1.68 / 0.15 and
* pfet_01v8_lvt 4.0 / 0.35 (the pfet's shortest length), one gate on for each phase in every state.
* Their mismatch is the one part of a phase's own path that the rotation does not cancel; each phase
* averages its four. A gate's delay is its on resistance times its lane's capacitance, set near
* mid-rail, where the devices have the least overdrive, so its spread is about delay x sigma(Vt) /
* overdrive: low-threshold devices for overdrive; the lane's capacitance is mostly the four gates'
* junctions, so a wider gate buys little. Mismatch of one gate against another on the same lane and
* driver (24 pairs, the kit's tt_mm models, schematic; inv_2 -> inv_4 driver with 51 fF as in the
* qmon bench; phase to lane inverter output, mean of the rising and falling delay), sigma of one gate:
*   lvt 0.84 / 2.0   0.65 ps (with a lane inverter 0.42 / 1.0)
*   lvt 1.68 / 4.0   0.53 ps (0.42 and 0.49 ps, two seeds, with a lane inverter 0.42 / 1.0)
*   lvt 3.36 / 8.0   0.40 ps (0.43 with a lane inverter 0.42 / 1.0), twice the load
*   nfet_01v8_lvt alone 3.36: 0.71 to 1.6 ps, rising edges 1.4 to 3.2 ps (lane inverters 0.84 / 0.42,
*     1.0 / 0.42, and 0.84 / 1.0 with a restorer): the lane's high level is vdd less the nfet's
*     threshold, and the inverter switches as the lane flattens out towards it
* and, in a first sweep (each gate its own driver, the lane a 7 fF capacitor), nfet_01v8 / pfet_01v8
* 0.84 / 2.0: 2.0 ps, which includes the drivers' spread. At 0.5 ps a gate, the reading
* X - (L + G)/2 of four-gate means keeps 0.5 x sqrt(1/4 + 2/16) = 0.31 ps, 0.14 deg sigma.
* Each phase's load is the same in every state (cin_ff of the qmon bench): the phase side of its
* four gates, one gate's channel, and one lane (four gates' lane side, a lane inverter, 1 fF of wire).
* w_j's complement wb_j drives the pfets. ----
XW_0B w0 vss vss vdd vdd wb0 sky130_fd_sc_hd__inv_1 $ complements for the gates' pfets
XW_1B w1 vss vss vdd vdd wb1 sky130_fd_sc_hd__inv_1
XW_2B w2 vss vss vdd vdd wb2 sky130_fd_sc_hd__inv_1
XW_3B w3 vss vss vdd vdd wb3 sky130_fd_sc_hd__inv_1
XMX_I_L0_N i w0 lane0 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ i onto lane 0 in the state r = 0
XMX_I_L0_P i wb0 lane0 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_I_L1_N i w1 lane1 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ i onto lane 1 in the state r = 1
XMX_I_L1_P i wb1 lane1 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_I_L2_N i w2 lane2 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ i onto lane 2 in the state r = 2
XMX_I_L2_P i wb2 lane2 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_I_L3_N i w3 lane3 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ i onto lane 3 in the state r = 3
XMX_I_L3_P i wb3 lane3 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_Q_L0_N q w3 lane0 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ q onto lane 0 in the state r = 3
XMX_Q_L0_P q wb3 lane0 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_Q_L1_N q w0 lane1 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ q onto lane 1 in the state r = 0
XMX_Q_L1_P q wb0 lane1 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_Q_L2_N q w1 lane2 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ q onto lane 2 in the state r = 1
XMX_Q_L2_P q wb1 lane2 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_Q_L3_N q w2 lane3 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ q onto lane 3 in the state r = 2
XMX_Q_L3_P q wb2 lane3 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_IB_L0_N ib w2 lane0 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ib onto lane 0 in the state r = 2
XMX_IB_L0_P ib wb2 lane0 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_IB_L1_N ib w3 lane1 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ib onto lane 1 in the state r = 3
XMX_IB_L1_P ib wb3 lane1 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_IB_L2_N ib w0 lane2 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ib onto lane 2 in the state r = 0
XMX_IB_L2_P ib wb0 lane2 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_IB_L3_N ib w1 lane3 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ib onto lane 3 in the state r = 1
XMX_IB_L3_P ib wb1 lane3 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_QB_L0_N qb w1 lane0 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ qb onto lane 0 in the state r = 1
XMX_QB_L0_P qb wb1 lane0 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_QB_L1_N qb w2 lane1 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ qb onto lane 1 in the state r = 2
XMX_QB_L1_P qb wb2 lane1 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_QB_L2_N qb w3 lane2 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ qb onto lane 2 in the state r = 3
XMX_QB_L2_P qb wb3 lane2 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_QB_L3_N qb w0 lane3 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ qb onto lane 3 in the state r = 0
XMX_QB_L3_P qb wb0 lane3 vdd sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- lane inputs: one inverter a lane, 0.84 / 2.0 (2.4x for equal edges, kit tables at tt). Its
* mismatch cancels over the four states; its gate adds to the lane's load, which sets the gates'
* delay, but at 0.42 / 1.0 it failed at ss: the phases reach only 1.44 V of 1.71 at the pins there
* (qmon's drivers with this monitor's load) and the small inverter's output then swung 0.6 .. 1.73 V,
* so no edge reached the XORs (qmon, ss, no mismatch). Lane l serves phase (l - r) mod 4 ----
XMIN_L0_N n_l0 lane0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lane inverter: drives the lane's four routes (~7 fF) and 3 fF of wire
XMIN_L0_P n_l0 lane0 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN_L1_N n_l1 lane1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN_L1_P n_l1 lane1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN_L2_N n_l2 lane2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN_L2_P n_l2 lane2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN_L3_N n_l3 lane3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN_L3_P n_l3 lane3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- decoder (static): h_lK one-hot of the lane of X (u1 u0 = 00: lane 0 ... 11: lane 3), hq_lK the
* same in quadrature ----
XD_S2B sel2 vss vss vdd vdd quad sky130_fd_sc_hd__inv_1          $ quad = sel2 low
XD_S1B u0 vss vss vdd vdd s1b sky130_fd_sc_hd__inv_1
XD_S0B u1 vss vss vdd vdd s0b sky130_fd_sc_hd__inv_1
XD_CB chop vss vss vdd vdd c0 sky130_fd_sc_hd__inv_1              $ c0 = chop low; chop itself is chop 1
XD_H0 u0 u1 vss vss vdd vdd h_l0 sky130_fd_sc_hd__nor2_1          $ u1 u0 = 00: lane 0
XD_H2 s1b u1 vss vss vdd vdd h_l2 sky130_fd_sc_hd__and2_1         $ 10: lane 2
XD_H1 u0 s0b vss vss vdd vdd h_l1 sky130_fd_sc_hd__and2_1         $ 01: lane 1
XD_H3 u0 u1 vss vss vdd vdd h_l3 sky130_fd_sc_hd__and2_1          $ 11: lane 3
XD_Q0 quad h_l0 vss vss vdd vdd hq_l0 sky130_fd_sc_hd__and2_1
XD_Q2 quad h_l2 vss vss vdd vdd hq_l2 sky130_fd_sc_hd__and2_1
XD_Q1 quad h_l1 vss vss vdd vdd hq_l1 sky130_fd_sc_hd__and2_1
XD_Q3 quad h_l3 vss vss vdd vdd hq_l3 sky130_fd_sc_hd__and2_1
* route enables: e_PIN_lK puts lane K on the pin; one a22o each, so every enable has the same delay.
* Lane K carries the phase ahead of X when X is on lane K + 1, its lag when X is on lane K - 1 (mod 4)
XE_AA_L0 c0 h_l0 chop hq_l1 vss vss vdd vdd e_aa_l0 sky130_fd_sc_hd__a22o_1 $ lane 0 -> Aa: X in chop 0; the phase ahead of X in chop 1, X on lane 1
XE_AA_L2 c0 h_l2 chop hq_l3 vss vss vdd vdd e_aa_l2 sky130_fd_sc_hd__a22o_1 $ lane 2 -> Aa: X in chop 0; the phase ahead of X in chop 1, X on lane 3
XE_AA_L1 c0 h_l1 chop hq_l2 vss vss vdd vdd e_aa_l1 sky130_fd_sc_hd__a22o_1 $ lane 1 -> Aa: X in chop 0; the phase ahead of X in chop 1, X on lane 2
XE_AA_L3 c0 h_l3 chop hq_l0 vss vss vdd vdd e_aa_l3 sky130_fd_sc_hd__a22o_1 $ lane 3 -> Aa: X in chop 0; the phase ahead of X in chop 1, X on lane 0
XE_BA_L0 c0 hq_l3 chop h_l0 vss vss vdd vdd e_ba_l0 sky130_fd_sc_hd__a22o_1 $ lane 0 -> Ba: the lag of X in chop 0, X on lane 3; X in chop 1
XE_BA_L2 c0 hq_l1 chop h_l2 vss vss vdd vdd e_ba_l2 sky130_fd_sc_hd__a22o_1 $ lane 2 -> Ba: the lag of X in chop 0, X on lane 1; X in chop 1
XE_BA_L1 c0 hq_l0 chop h_l1 vss vss vdd vdd e_ba_l1 sky130_fd_sc_hd__a22o_1 $ lane 1 -> Ba: the lag of X in chop 0, X on lane 0; X in chop 1
XE_BA_L3 c0 hq_l2 chop h_l3 vss vss vdd vdd e_ba_l3 sky130_fd_sc_hd__a22o_1 $ lane 3 -> Ba: the lag of X in chop 0, X on lane 2; X in chop 1
XE_AB_L0 c0 h_l0 chop hq_l3 vss vss vdd vdd e_ab_l0 sky130_fd_sc_hd__a22o_1 $ lane 0 -> Ab: X in chop 0; the lag of X in chop 1, X on lane 3
XE_AB_L2 c0 h_l2 chop hq_l1 vss vss vdd vdd e_ab_l2 sky130_fd_sc_hd__a22o_1 $ lane 2 -> Ab: X in chop 0; the lag of X in chop 1, X on lane 1
XE_AB_L1 c0 h_l1 chop hq_l0 vss vss vdd vdd e_ab_l1 sky130_fd_sc_hd__a22o_1 $ lane 1 -> Ab: X in chop 0; the lag of X in chop 1, X on lane 0
XE_AB_L3 c0 h_l3 chop hq_l2 vss vss vdd vdd e_ab_l3 sky130_fd_sc_hd__a22o_1 $ lane 3 -> Ab: X in chop 0; the lag of X in chop 1, X on lane 2
XE_BB_L0 c0 hq_l1 chop h_l0 vss vss vdd vdd e_bb_l0 sky130_fd_sc_hd__a22o_1 $ lane 0 -> Bb: the phase ahead of X in chop 0, X on lane 1; X in chop 1
XE_BB_L2 c0 hq_l3 chop h_l2 vss vss vdd vdd e_bb_l2 sky130_fd_sc_hd__a22o_1 $ lane 2 -> Bb: the phase ahead of X in chop 0, X on lane 3; X in chop 1
XE_BB_L1 c0 hq_l2 chop h_l1 vss vss vdd vdd e_bb_l1 sky130_fd_sc_hd__a22o_1 $ lane 1 -> Bb: the phase ahead of X in chop 0, X on lane 2; X in chop 1
XE_BB_L3 c0 hq_l0 chop h_l3 vss vss vdd vdd e_bb_l3 sky130_fd_sc_hd__a22o_1 $ lane 3 -> Bb: the phase ahead of X in chop 0, X on lane 0; X in chop 1
* complements for the transmission gates
XEN_AA_L0 e_aa_l0 vss vss vdd vdd e_aa_l0_n sky130_fd_sc_hd__inv_1
XEN_AA_L2 e_aa_l2 vss vss vdd vdd e_aa_l2_n sky130_fd_sc_hd__inv_1
XEN_AA_L1 e_aa_l1 vss vss vdd vdd e_aa_l1_n sky130_fd_sc_hd__inv_1
XEN_AA_L3 e_aa_l3 vss vss vdd vdd e_aa_l3_n sky130_fd_sc_hd__inv_1
XEN_BA_L0 e_ba_l0 vss vss vdd vdd e_ba_l0_n sky130_fd_sc_hd__inv_1
XEN_BA_L2 e_ba_l2 vss vss vdd vdd e_ba_l2_n sky130_fd_sc_hd__inv_1
XEN_BA_L1 e_ba_l1 vss vss vdd vdd e_ba_l1_n sky130_fd_sc_hd__inv_1
XEN_BA_L3 e_ba_l3 vss vss vdd vdd e_ba_l3_n sky130_fd_sc_hd__inv_1
XEN_AB_L0 e_ab_l0 vss vss vdd vdd e_ab_l0_n sky130_fd_sc_hd__inv_1
XEN_AB_L2 e_ab_l2 vss vss vdd vdd e_ab_l2_n sky130_fd_sc_hd__inv_1
XEN_AB_L1 e_ab_l1 vss vss vdd vdd e_ab_l1_n sky130_fd_sc_hd__inv_1
XEN_AB_L3 e_ab_l3 vss vss vdd vdd e_ab_l3_n sky130_fd_sc_hd__inv_1
XEN_BB_L0 e_bb_l0 vss vss vdd vdd e_bb_l0_n sky130_fd_sc_hd__inv_1
XEN_BB_L2 e_bb_l2 vss vss vdd vdd e_bb_l2_n sky130_fd_sc_hd__inv_1
XEN_BB_L1 e_bb_l1 vss vss vdd vdd e_bb_l1_n sky130_fd_sc_hd__inv_1
XEN_BB_L3 e_bb_l3 vss vss vdd vdd e_bb_l3_n sky130_fd_sc_hd__inv_1
* pin holds in duty mode: the pins carry each phase's complement (three inversions from the pad), so
* XOR(not X, 0) = not X and XOR(not X, 1) = X; the held node is pulled to the level the XOR must see
XD_FBA sel2 c0 vss vss vdd vdd f_ba sky130_fd_sc_hd__and2_1       $ duty, chop 0: Ba held at 0 (x_a = not X)
XD_FBB sel2 c0 vss vss vdd vdd f_bb_n sky130_fd_sc_hd__nand2_1    $ duty, chop 0: Bb held at 1 (x_b = X; active low)
XD_FAA sel2 chop vss vss vdd vdd f_aa_n sky130_fd_sc_hd__nand2_1  $ duty, chop 1: Aa held at 1 (x_a = X; active low)
XD_FAB sel2 chop vss vss vdd vdd f_ab sky130_fd_sc_hd__and2_1     $ duty, chop 1: Ab held at 0 (x_b = not X)

* ---- routes: each lane's inverter drives four routes, one per pin; a route is two inverters and one
* transmission gate to its pin node m_PIN. A single route inverter loaded by its pin node only when on
* gave the phase with two routes on (X) a faster edge than its lead and lag (one each): 0.8 ps, 0.38 deg
* at tt (failures note); the small first inverter always sees the same load. m_PIN carries the
* complement of the phase on the lane. ----
XMR_AA_L0_N r_aa_l0 n_l0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ route's first inverter, small and always lightly loaded (the second's gate): the lane's load is the same whether or not its routes are on
XMR_AA_L0_P r_aa_l0 n_l0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AA_L0_N b_aa_l0 r_aa_l0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ route's second inverter: drives the switch and ~12 fF of pin node
XMB_AA_L0_P b_aa_l0 r_aa_l0 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AA_L0_N b_aa_l0 e_aa_l0 m_aa vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the route's one switch (every route alike, R25); pfet 2.0 so a rising edge passes as fast as a falling one
XMT_AA_L0_P b_aa_l0 e_aa_l0_n m_aa vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AA_L2_N r_aa_l2 n_l2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AA_L2_P r_aa_l2 n_l2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AA_L2_N b_aa_l2 r_aa_l2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AA_L2_P b_aa_l2 r_aa_l2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AA_L2_N b_aa_l2 e_aa_l2 m_aa vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AA_L2_P b_aa_l2 e_aa_l2_n m_aa vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AA_L1_N r_aa_l1 n_l1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AA_L1_P r_aa_l1 n_l1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AA_L1_N b_aa_l1 r_aa_l1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AA_L1_P b_aa_l1 r_aa_l1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AA_L1_N b_aa_l1 e_aa_l1 m_aa vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AA_L1_P b_aa_l1 e_aa_l1_n m_aa vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AA_L3_N r_aa_l3 n_l3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AA_L3_P r_aa_l3 n_l3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AA_L3_N b_aa_l3 r_aa_l3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AA_L3_P b_aa_l3 r_aa_l3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AA_L3_N b_aa_l3 e_aa_l3 m_aa vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AA_L3_P b_aa_l3 e_aa_l3_n m_aa vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BA_L0_N r_ba_l0 n_l0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BA_L0_P r_ba_l0 n_l0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BA_L0_N b_ba_l0 r_ba_l0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BA_L0_P b_ba_l0 r_ba_l0 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BA_L0_N b_ba_l0 e_ba_l0 m_ba vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BA_L0_P b_ba_l0 e_ba_l0_n m_ba vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BA_L2_N r_ba_l2 n_l2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BA_L2_P r_ba_l2 n_l2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BA_L2_N b_ba_l2 r_ba_l2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BA_L2_P b_ba_l2 r_ba_l2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BA_L2_N b_ba_l2 e_ba_l2 m_ba vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BA_L2_P b_ba_l2 e_ba_l2_n m_ba vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BA_L1_N r_ba_l1 n_l1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BA_L1_P r_ba_l1 n_l1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BA_L1_N b_ba_l1 r_ba_l1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BA_L1_P b_ba_l1 r_ba_l1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BA_L1_N b_ba_l1 e_ba_l1 m_ba vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BA_L1_P b_ba_l1 e_ba_l1_n m_ba vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BA_L3_N r_ba_l3 n_l3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BA_L3_P r_ba_l3 n_l3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BA_L3_N b_ba_l3 r_ba_l3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BA_L3_P b_ba_l3 r_ba_l3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BA_L3_N b_ba_l3 e_ba_l3 m_ba vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BA_L3_P b_ba_l3 e_ba_l3_n m_ba vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AB_L0_N r_ab_l0 n_l0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AB_L0_P r_ab_l0 n_l0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AB_L0_N b_ab_l0 r_ab_l0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AB_L0_P b_ab_l0 r_ab_l0 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AB_L0_N b_ab_l0 e_ab_l0 m_ab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AB_L0_P b_ab_l0 e_ab_l0_n m_ab vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AB_L2_N r_ab_l2 n_l2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AB_L2_P r_ab_l2 n_l2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AB_L2_N b_ab_l2 r_ab_l2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AB_L2_P b_ab_l2 r_ab_l2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AB_L2_N b_ab_l2 e_ab_l2 m_ab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AB_L2_P b_ab_l2 e_ab_l2_n m_ab vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AB_L1_N r_ab_l1 n_l1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AB_L1_P r_ab_l1 n_l1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AB_L1_N b_ab_l1 r_ab_l1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AB_L1_P b_ab_l1 r_ab_l1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AB_L1_N b_ab_l1 e_ab_l1 m_ab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AB_L1_P b_ab_l1 e_ab_l1_n m_ab vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AB_L3_N r_ab_l3 n_l3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AB_L3_P r_ab_l3 n_l3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AB_L3_N b_ab_l3 r_ab_l3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AB_L3_P b_ab_l3 r_ab_l3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AB_L3_N b_ab_l3 e_ab_l3 m_ab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AB_L3_P b_ab_l3 e_ab_l3_n m_ab vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BB_L0_N r_bb_l0 n_l0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BB_L0_P r_bb_l0 n_l0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BB_L0_N b_bb_l0 r_bb_l0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BB_L0_P b_bb_l0 r_bb_l0 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BB_L0_N b_bb_l0 e_bb_l0 m_bb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BB_L0_P b_bb_l0 e_bb_l0_n m_bb vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BB_L2_N r_bb_l2 n_l2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BB_L2_P r_bb_l2 n_l2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BB_L2_N b_bb_l2 r_bb_l2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BB_L2_P b_bb_l2 r_bb_l2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BB_L2_N b_bb_l2 e_bb_l2 m_bb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BB_L2_P b_bb_l2 e_bb_l2_n m_bb vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BB_L1_N r_bb_l1 n_l1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BB_L1_P r_bb_l1 n_l1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BB_L1_N b_bb_l1 r_bb_l1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BB_L1_P b_bb_l1 r_bb_l1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BB_L1_N b_bb_l1 e_bb_l1 m_bb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BB_L1_P b_bb_l1 e_bb_l1_n m_bb vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BB_L3_N r_bb_l3 n_l3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BB_L3_P r_bb_l3 n_l3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BB_L3_N b_bb_l3 r_bb_l3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BB_L3_P b_bb_l3 r_bb_l3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BB_L3_N b_bb_l3 e_bb_l3 m_bb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BB_L3_P b_bb_l3 e_bb_l3_n m_bb vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- pin nodes: a hold device of each kind on every node (the unused one off), so the four nodes are
* alike; then two inverters give the XOR each pin's true (pt_) and complement (pc_) ----
XMF_AA_N m_aa vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold: on only while no route drives the node
XMF_AA_P m_aa f_aa_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF_BA_N m_ba f_ba vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF_BA_P m_ba vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF_AB_N m_ab f_ab vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF_AB_P m_ab vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF_BB_N m_bb vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF_BB_P m_bb f_bb_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC_AA_N pc_aa m_aa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pin inverter, small: the pin node's load (~1.7 fF beside four switches' ~6 fF); drives ~7 fF
XMPC_AA_P pc_aa m_aa vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT_AA_N pt_aa pc_aa vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ true input (~3.4 fF)
XMPT_AA_P pt_aa pc_aa vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC_BA_N pc_ba m_ba vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC_BA_P pc_ba m_ba vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT_BA_N pt_ba pc_ba vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPT_BA_P pt_ba pc_ba vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC_AB_N pc_ab m_ab vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC_AB_P pc_ab m_ab vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT_AB_N pt_ab pc_ab vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPT_AB_P pt_ab pc_ab vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC_BB_N pc_bb m_bb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC_BB_P pc_bb m_bb vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT_BB_N pt_bb pc_bb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPT_BB_P pt_bb pc_bb vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- the XOR pair, own cells symmetric in A and B (the kit's xor2_1 is not: R2): the pull-down has
* both stacking orders of each pair, the pull-up's two stacks map onto each other when A and B swap, so
* a pulse begun on A and ended on B is as wide as one begun on B and ended on A ----
XMXA_N1 x_a pt_aa xa_n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ A over B: out low when A = B = 1
XMXA_N2 xa_n1 pt_ba vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXA_N3 x_a pt_ba xa_n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ B over A, in parallel: 0.42 effective, like one pull-up stack at 2.4x
XMXA_N4 xa_n2 pt_aa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXA_N5 x_a pc_aa xa_n3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Ab over Bb: out low when A = B = 0
XMXA_N6 xa_n3 pc_ba vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXA_N7 x_a pc_ba xa_n4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Bb over Ab
XMXA_N8 xa_n4 pc_aa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXA_P1 xa_p1 pt_ba vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B low over Ab low: out high when A = 1, B = 0
XMXA_P2 x_a pc_aa xa_p1 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXA_P3 xa_p2 pt_aa vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ A low over Bb low: A = 0, B = 1 (the first stack with A and B swapped)
XMXA_P4 x_a pc_ba xa_p2 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB_N1 x_b pt_ab xb_n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ XOR b: the same cell
XMXB_N2 xb_n1 pt_bb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXB_N3 x_b pt_bb xb_n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXB_N4 xb_n2 pt_ab vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXB_N5 x_b pc_ab xb_n3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXB_N6 xb_n3 pc_bb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXB_N7 x_b pc_bb xb_n4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXB_N8 xb_n4 pc_ab vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXB_P1 xb_p1 pt_bb vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB_P2 x_b pc_ab xb_p1 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB_P3 xb_p2 pt_ab vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB_P4 x_b pc_bb xb_p2 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- RC averages: two poles a side, tau ~30 ns each (R12: ripple against settling) ----
XRA1 x_a a1 vss sky130_fd_pr__res_xhigh_po W=1 L=14                                   $ ~30 kohm (2 kohm/sq): R1
XCA1 a1 vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22                                      $ ~1.0 pF: tau1 ~30 ns
XRA2 a1 a2 vss sky130_fd_pr__res_xhigh_po W=1 L=28                                    $ ~60 kohm: R2, twice R1 so the second pole loads the first little
XCA2 a2 vss sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5                                  $ ~0.5 pF: tau2 ~30 ns; holds the preamplifier's input switching to well under 1 mV
XRB1 x_b b1 vss sky130_fd_pr__res_xhigh_po W=1 L=14
XCB1 b1 vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XRB2 b1 b2 vss sky130_fd_pr__res_xhigh_po W=1 L=28
XCB2 b2 vss sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5

* ---- clock: ck1 opens the auto-zero switches, ck2 (two gates later) then uncrosses the preamplifier's
* inputs, st (ck2 through an RC) strobes the latch once the preamplifier has settled ----
XK1 clk vss vss vdd vdd ck1b sky130_fd_sc_hd__inv_1
XK2 ck1b vss vss vdd vdd ck1 sky130_fd_sc_hd__inv_1                                    $ auto-zero switches (4 gates)
XK3 ck1 vss vss vdd vdd ck2b sky130_fd_sc_hd__inv_1
XK4 ck2b vss vss vdd vdd ck2 sky130_fd_sc_hd__inv_1                                    $ input switches (4 gates), after the auto-zero has opened
XRK ck2 kr vss sky130_fd_pr__res_xhigh_po W=1 L=40                                     $ ~84 kohm
XCK kr vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5                                     $ ~43 fF: kr crosses mid-rail ~3 ns after ck2, several preamplifier time constants
XK6 kr vss vss vdd vdd stb sky130_fd_sc_hd__inv_1
XK7 stb vss vss vdd vdd st sky130_fd_sc_hd__inv_2                                      $ drives the latch's tail and four reset pfets (~12 fF)

* ---- preamplifier: nfet pair, poly loads; while clk is low its inputs are crossed (ga on b2,
* gb on a2) and la, lb sit at vref, so Cc stores its offset less the input; clk high uncrosses them:
* the latch sees 2 G vin and the offsets of both stages are gone (the latch's to first order) ----
XM_PM pn ibias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ mirror of the interface diode: 20 uA
XM_ND pn pn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ diode for the tail
XM_TL pt pn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ tail: 20 uA, 10 uA a side
XM_PA pa ga pt vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ pair: 10 uA a side; with the poly loads a gain of ~5
XM_PB pb gb pt vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRL_A vdd pa vss sky130_fd_pr__res_xhigh_po W=1 L=20                                  $ ~42 kohm: outputs ~0.4 V below vdd, room for the pair to stay saturated
XRL_B vdd pb vss sky130_fd_pr__res_xhigh_po W=1 L=20
XMS_A1N ga ck2 a2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clk high: ga on a2, gb on b2 (the input)
XMS_A1P ga ck2b a2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS_B1N gb ck2 b2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS_B1P gb ck2b b2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS_A2N ga ck2b b2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clk low: crossed, ga on b2 and gb on a2; both inputs switch, so their
XMS_A2P ga ck2 b2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ charge lands alike on a2 and b2, and the stored value is -G vin: the decision sees 2 G vin
XMS_B2N gb ck2b a2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS_B2P gb ck2 a2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC_A pa la sky130_fd_pr__cap_mim_m3_1 W=7 L=7                                         $ Cc ~100 fF: 4x the latch input, little loss of gain
XCC_B pb lb sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XMZ_AN la ck1b vref vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ auto-zero: la, lb to vref while clk is low; small, for little charge when opened
XMZ_AP la ck1 vref vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZ_BN lb ck1b vref vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZ_BP lb ck1 vref vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM_VN vref vref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vref: a self-biased pair, the nfet long so it draws ~3 uA
XM_VP vref vref vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ far stronger than the nfet: vref ~1.1..1.2 V (kit, tt/ss/ff op), where the latch's pair conducts well
XC_VR vref vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5                                     $ ~50 fF: holds vref against the switches

* ---- StrongARM latch: st low resets, st high decides; o1 falls when lb > la, i.e. a2 > b2 ----
XM_T tn st vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ tail switch: strong, settles in < 100 ps
XM_1 x1 lb tn vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ input pair: ~25 fF against Cc, offset / preamplifier gain
XM_2 x2 la tn vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_3 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ nfet latch
XM_4 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ pfet latch
XM_6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_R1 o1 st vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset of the outputs
XM_R2 o2 st vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM_R3 x1 st vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset of the pair's drains: no memory of the last decision
XM_R4 x2 st vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- hold the decision (nand SR latch) and apply the chop sense: dec = qn in chop 0 (b2 > a2 means X
* late, or X high over half its period), qr in chop 1 ----
XL_1 o1 qn vss vss vdd vdd qr sky130_fd_sc_hd__nand2_1        $ qr = 1 when o1 fell: a2 > b2
XL_2 o2 qr vss vss vdd vdd qn sky130_fd_sc_hd__nand2_1
XO_D qn chop vss vss vdd vdd dec sky130_fd_sc_hd__xor2_1       $ static, after the decision: its pin asymmetry does not matter here

* ---- bias termination ----
XM_IB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ the consumer's diode (interface): 20 uA, pin ~1.0 V

* ---- estimated wire loads (met1/met2, 0.1 fF/um) ----
Cw_i i vss 1f           $ 10 um from the cell edge to the phase's four pass switches, each phase alike
Cw_ib ib vss 1f
Cw_q q vss 1f
Cw_qb qb vss 1f
Cw_lane0 lane0 vss 1f   $ 10 um: a lane's four pass switches to its inverter
Cw_lane1 lane1 vss 1f
Cw_lane2 lane2 vss 1f
Cw_lane3 lane3 vss 1f
Cw_n_l0 n_l0 vss 3f     $ 30 um: each lane's inverter to its four route inverters
Cw_n_l1 n_l1 vss 3f
Cw_n_l2 n_l2 vss 3f
Cw_n_l3 n_l3 vss 3f
Cw_m_aa m_aa vss 2f     $ 20 um: the four routes' common node
Cw_m_ba m_ba vss 2f
Cw_m_ab m_ab vss 2f
Cw_m_bb m_bb vss 2f
Cw_pc_aa pc_aa vss 1f   $ 10 um pin inverters -> XOR, each pin alike
Cw_pc_ba pc_ba vss 1f
Cw_pc_ab pc_ab vss 1f
Cw_pc_bb pc_bb vss 1f
Cw_pt_aa pt_aa vss 1f
Cw_pt_ba pt_ba vss 1f
Cw_pt_ab pt_ab vss 1f
Cw_pt_bb pt_bb vss 1f
Cw_x_a x_a vss 1f       $ 10 um XOR -> R1
Cw_x_b x_b vss 1f
Cw_a2 a2 vss 2f         $ 20 um average -> preamplifier
Cw_b2 b2 vss 2f
Cw_la la vss 1f
Cw_lb lb vss 1f
Cw_st st vss 2f         $ 20 um
Cw_o1 o1 vss 1f
Cw_o2 o2 vss 1f
Cw_dec dec vss 3f       $ 30 um to the cell edge
Cw_ibias ibias vss 1f

.ends mon
