* mon: quadrature and duty monitor, second cut: sixteen equal routes, chopped symmetric XOR pair,
* two-pole RC averages, auto-zeroed comparator (preamplifier with output offset storage, StrongARM).
* Ports: i ib q qb phases in, 1.8 V CMOS | sel2..sel0, chop static logic | clk: low auto-zeroes, the
*   rising edge decides | ibias 20 uA sunk by bias (ib_mon) | dec 1.8 V CMOS, held from one decision to
*   the next.
* Meaning (the trim engine's): dec = 1 when the selected quantity is above its null, in either chop state.
*   sel 0..3: phase X = I, Ib, Q, Qb late against the other pair (lead L, lag G: I's are Qb and Q; Ib's
*   Q and Qb; Q's I and Ib; Qb's Ib and I): XOR(X,G) against XOR(X,L).
*   sel 4..7: duty of I, Ib, Q, Qb above 50 %: the phase against its own complement, made here by the
*   same XOR pair with one pin held (XOR(X,0) = X, XOR(X,1) = not X), design review R3.
* Pins of the XOR pair (A, B of XOR a and XOR b):
*   quadrature  chop 0: Aa X, Ba G, Ab X, Bb L       chop 1: Aa L, Ba X, Ab G, Bb X
*   duty        chop 0: Aa X, Ba 0, Ab X, Bb 1       chop 1: Aa 1, Ba X, Ab 0, Bb X
*   (the pins carry complements: XOR(not X, not Y) = XOR(X, Y); a held pin gives x = X or not X)
*   Chop moves X from the A pins to the B pins and swaps the other pair between the XORs (R2); dec's
*   sense follows chop, so every offset after the pins (XOR cells, averages, comparator) changes sign
*   with chop and cancels in the mean of the two chop states' searches. What does not cancel is each
*   phase's own path up to its route (an input inverter), and a quarter of each route's mismatch.

.subckt mon vdd vss i ib q qb sel2 sel1 sel0 chop clk ibias dec

* ---- phase inputs: one inverter each, the phase's only load. nfet 0.84 / pfet 2.0 (2.4x for equal
* edges, kit tables at tt): twice the first cut's area, since this stage's mismatch is a true offset
* (it delays the phase for every route); input ~3.4 fF (cgg 1.33 and 1.13 fF/um) plus 1 fF of wire ----
XMIN_I_N n_i i vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter
XMIN_I_P n_i i vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN_IB_N n_ib ib vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN_IB_P n_ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN_Q_N n_q q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN_Q_P n_q q vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN_QB_N n_qb qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN_QB_P n_qb qb vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- decoder (static): h_X one-hot of sel1 sel0 (X = I, Ib, Q, Qb), hq_X the same in quadrature ----
XD_S2B sel2 vss vss vdd vdd quad sky130_fd_sc_hd__inv_1          $ quad = sel2 low
XD_S1B sel1 vss vss vdd vdd s1b sky130_fd_sc_hd__inv_1
XD_S0B sel0 vss vss vdd vdd s0b sky130_fd_sc_hd__inv_1
XD_CB chop vss vss vdd vdd c0 sky130_fd_sc_hd__inv_1              $ c0 = chop low; chop itself is chop 1
XD_HI sel1 sel0 vss vss vdd vdd h_i sky130_fd_sc_hd__nor2_1       $ sel1 sel0 = 00: I
XD_HIB s1b sel0 vss vss vdd vdd h_ib sky130_fd_sc_hd__and2_1      $ 01: Ib
XD_HQ sel1 s0b vss vss vdd vdd h_q sky130_fd_sc_hd__and2_1        $ 10: Q
XD_HQB sel1 sel0 vss vss vdd vdd h_qb sky130_fd_sc_hd__and2_1     $ 11: Qb
XD_QI quad h_i vss vss vdd vdd hq_i sky130_fd_sc_hd__and2_1
XD_QIB quad h_ib vss vss vdd vdd hq_ib sky130_fd_sc_hd__and2_1
XD_QQ quad h_q vss vss vdd vdd hq_q sky130_fd_sc_hd__and2_1
XD_QQB quad h_qb vss vss vdd vdd hq_qb sky130_fd_sc_hd__and2_1
* route enables: e_PIN_P puts phase P on the pin; one a22o each, so every enable has the same delay
XE_AA_I c0 h_i chop hq_q vss vss vdd vdd e_aa_i sky130_fd_sc_hd__a22o_1 $ I -> Aa: X in chop 0; the phase ahead of Q in chop 1
XE_AA_IB c0 h_ib chop hq_qb vss vss vdd vdd e_aa_ib sky130_fd_sc_hd__a22o_1 $ Ib -> Aa: X in chop 0; the phase ahead of Qb in chop 1
XE_AA_Q c0 h_q chop hq_ib vss vss vdd vdd e_aa_q sky130_fd_sc_hd__a22o_1 $ Q -> Aa: X in chop 0; the phase ahead of Ib in chop 1
XE_AA_QB c0 h_qb chop hq_i vss vss vdd vdd e_aa_qb sky130_fd_sc_hd__a22o_1 $ Qb -> Aa: X in chop 0; the phase ahead of I in chop 1
XE_BA_I c0 hq_qb chop h_i vss vss vdd vdd e_ba_i sky130_fd_sc_hd__a22o_1 $ I -> Ba: the lag of Qb in chop 0; X in chop 1
XE_BA_IB c0 hq_q chop h_ib vss vss vdd vdd e_ba_ib sky130_fd_sc_hd__a22o_1 $ Ib -> Ba: the lag of Q in chop 0; X in chop 1
XE_BA_Q c0 hq_i chop h_q vss vss vdd vdd e_ba_q sky130_fd_sc_hd__a22o_1 $ Q -> Ba: the lag of I in chop 0; X in chop 1
XE_BA_QB c0 hq_ib chop h_qb vss vss vdd vdd e_ba_qb sky130_fd_sc_hd__a22o_1 $ Qb -> Ba: the lag of Ib in chop 0; X in chop 1
XE_AB_I c0 h_i chop hq_qb vss vss vdd vdd e_ab_i sky130_fd_sc_hd__a22o_1 $ I -> Ab: X in chop 0; the lag of Qb in chop 1
XE_AB_IB c0 h_ib chop hq_q vss vss vdd vdd e_ab_ib sky130_fd_sc_hd__a22o_1 $ Ib -> Ab: X in chop 0; the lag of Q in chop 1
XE_AB_Q c0 h_q chop hq_i vss vss vdd vdd e_ab_q sky130_fd_sc_hd__a22o_1 $ Q -> Ab: X in chop 0; the lag of I in chop 1
XE_AB_QB c0 h_qb chop hq_ib vss vss vdd vdd e_ab_qb sky130_fd_sc_hd__a22o_1 $ Qb -> Ab: X in chop 0; the lag of Ib in chop 1
XE_BB_I c0 hq_q chop h_i vss vss vdd vdd e_bb_i sky130_fd_sc_hd__a22o_1 $ I -> Bb: the phase ahead of Q in chop 0; X in chop 1
XE_BB_IB c0 hq_qb chop h_ib vss vss vdd vdd e_bb_ib sky130_fd_sc_hd__a22o_1 $ Ib -> Bb: the phase ahead of Qb in chop 0; X in chop 1
XE_BB_Q c0 hq_ib chop h_q vss vss vdd vdd e_bb_q sky130_fd_sc_hd__a22o_1 $ Q -> Bb: the phase ahead of Ib in chop 0; X in chop 1
XE_BB_QB c0 hq_i chop h_qb vss vss vdd vdd e_bb_qb sky130_fd_sc_hd__a22o_1 $ Qb -> Bb: the phase ahead of I in chop 0; X in chop 1
* complements for the transmission gates
XEN_AA_I e_aa_i vss vss vdd vdd e_aa_i_n sky130_fd_sc_hd__inv_1
XEN_AA_IB e_aa_ib vss vss vdd vdd e_aa_ib_n sky130_fd_sc_hd__inv_1
XEN_AA_Q e_aa_q vss vss vdd vdd e_aa_q_n sky130_fd_sc_hd__inv_1
XEN_AA_QB e_aa_qb vss vss vdd vdd e_aa_qb_n sky130_fd_sc_hd__inv_1
XEN_BA_I e_ba_i vss vss vdd vdd e_ba_i_n sky130_fd_sc_hd__inv_1
XEN_BA_IB e_ba_ib vss vss vdd vdd e_ba_ib_n sky130_fd_sc_hd__inv_1
XEN_BA_Q e_ba_q vss vss vdd vdd e_ba_q_n sky130_fd_sc_hd__inv_1
XEN_BA_QB e_ba_qb vss vss vdd vdd e_ba_qb_n sky130_fd_sc_hd__inv_1
XEN_AB_I e_ab_i vss vss vdd vdd e_ab_i_n sky130_fd_sc_hd__inv_1
XEN_AB_IB e_ab_ib vss vss vdd vdd e_ab_ib_n sky130_fd_sc_hd__inv_1
XEN_AB_Q e_ab_q vss vss vdd vdd e_ab_q_n sky130_fd_sc_hd__inv_1
XEN_AB_QB e_ab_qb vss vss vdd vdd e_ab_qb_n sky130_fd_sc_hd__inv_1
XEN_BB_I e_bb_i vss vss vdd vdd e_bb_i_n sky130_fd_sc_hd__inv_1
XEN_BB_IB e_bb_ib vss vss vdd vdd e_bb_ib_n sky130_fd_sc_hd__inv_1
XEN_BB_Q e_bb_q vss vss vdd vdd e_bb_q_n sky130_fd_sc_hd__inv_1
XEN_BB_QB e_bb_qb vss vss vdd vdd e_bb_qb_n sky130_fd_sc_hd__inv_1
* pin holds in duty mode: the pins carry each phase's complement (three inversions from the pad), so
* XOR(not X, 0) = not X and XOR(not X, 1) = X; the held node is pulled to the level the XOR must see
XD_FBA sel2 c0 vss vss vdd vdd f_ba sky130_fd_sc_hd__and2_1       $ duty, chop 0: Ba held at 0 (x_a = not X)
XD_FBB sel2 c0 vss vss vdd vdd f_bb_n sky130_fd_sc_hd__nand2_1    $ duty, chop 0: Bb held at 1 (x_b = X; active low)
XD_FAA sel2 chop vss vss vdd vdd f_aa_n sky130_fd_sc_hd__nand2_1  $ duty, chop 1: Aa held at 1 (x_a = X; active low)
XD_FAB sel2 chop vss vss vdd vdd f_ab sky130_fd_sc_hd__and2_1     $ duty, chop 1: Ab held at 0 (x_b = not X)

* ---- routes: each phase's inverter drives four routes, one per pin; a route is two inverters and one
* transmission gate to its pin node m_PIN. A single route inverter loaded by its pin node only when on
* gave the phase with two routes on (X) a faster edge than its lead and lag (one each): 0.8 ps, 0.38 deg
* at tt (failures note); the small first inverter always sees the same load. m_PIN carries the
* phase's complement. ----
XMR_AA_I_N r_aa_i n_i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ route's first inverter, small and always lightly loaded (the second's gate): the phase's load is the same whether or not its routes are on
XMR_AA_I_P r_aa_i n_i vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AA_I_N b_aa_i r_aa_i vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ route's second inverter: drives the switch and ~12 fF of pin node
XMB_AA_I_P b_aa_i r_aa_i vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AA_I_N b_aa_i e_aa_i m_aa vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the route's one switch (every route alike, R25); pfet 2.0 so a rising edge passes as fast as a falling one
XMT_AA_I_P b_aa_i e_aa_i_n m_aa vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AA_IB_N r_aa_ib n_ib vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AA_IB_P r_aa_ib n_ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AA_IB_N b_aa_ib r_aa_ib vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AA_IB_P b_aa_ib r_aa_ib vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AA_IB_N b_aa_ib e_aa_ib m_aa vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AA_IB_P b_aa_ib e_aa_ib_n m_aa vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AA_Q_N r_aa_q n_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AA_Q_P r_aa_q n_q vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AA_Q_N b_aa_q r_aa_q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AA_Q_P b_aa_q r_aa_q vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AA_Q_N b_aa_q e_aa_q m_aa vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AA_Q_P b_aa_q e_aa_q_n m_aa vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AA_QB_N r_aa_qb n_qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AA_QB_P r_aa_qb n_qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AA_QB_N b_aa_qb r_aa_qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AA_QB_P b_aa_qb r_aa_qb vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AA_QB_N b_aa_qb e_aa_qb m_aa vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AA_QB_P b_aa_qb e_aa_qb_n m_aa vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BA_I_N r_ba_i n_i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BA_I_P r_ba_i n_i vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BA_I_N b_ba_i r_ba_i vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BA_I_P b_ba_i r_ba_i vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BA_I_N b_ba_i e_ba_i m_ba vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BA_I_P b_ba_i e_ba_i_n m_ba vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BA_IB_N r_ba_ib n_ib vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BA_IB_P r_ba_ib n_ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BA_IB_N b_ba_ib r_ba_ib vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BA_IB_P b_ba_ib r_ba_ib vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BA_IB_N b_ba_ib e_ba_ib m_ba vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BA_IB_P b_ba_ib e_ba_ib_n m_ba vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BA_Q_N r_ba_q n_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BA_Q_P r_ba_q n_q vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BA_Q_N b_ba_q r_ba_q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BA_Q_P b_ba_q r_ba_q vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BA_Q_N b_ba_q e_ba_q m_ba vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BA_Q_P b_ba_q e_ba_q_n m_ba vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BA_QB_N r_ba_qb n_qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BA_QB_P r_ba_qb n_qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BA_QB_N b_ba_qb r_ba_qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BA_QB_P b_ba_qb r_ba_qb vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BA_QB_N b_ba_qb e_ba_qb m_ba vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BA_QB_P b_ba_qb e_ba_qb_n m_ba vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AB_I_N r_ab_i n_i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AB_I_P r_ab_i n_i vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AB_I_N b_ab_i r_ab_i vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AB_I_P b_ab_i r_ab_i vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AB_I_N b_ab_i e_ab_i m_ab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AB_I_P b_ab_i e_ab_i_n m_ab vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AB_IB_N r_ab_ib n_ib vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AB_IB_P r_ab_ib n_ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AB_IB_N b_ab_ib r_ab_ib vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AB_IB_P b_ab_ib r_ab_ib vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AB_IB_N b_ab_ib e_ab_ib m_ab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AB_IB_P b_ab_ib e_ab_ib_n m_ab vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AB_Q_N r_ab_q n_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AB_Q_P r_ab_q n_q vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AB_Q_N b_ab_q r_ab_q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AB_Q_P b_ab_q r_ab_q vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AB_Q_N b_ab_q e_ab_q m_ab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AB_Q_P b_ab_q e_ab_q_n m_ab vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_AB_QB_N r_ab_qb n_qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_AB_QB_P r_ab_qb n_qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_AB_QB_N b_ab_qb r_ab_qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AB_QB_P b_ab_qb r_ab_qb vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_AB_QB_N b_ab_qb e_ab_qb m_ab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AB_QB_P b_ab_qb e_ab_qb_n m_ab vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BB_I_N r_bb_i n_i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BB_I_P r_bb_i n_i vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BB_I_N b_bb_i r_bb_i vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BB_I_P b_bb_i r_bb_i vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BB_I_N b_bb_i e_bb_i m_bb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BB_I_P b_bb_i e_bb_i_n m_bb vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BB_IB_N r_bb_ib n_ib vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BB_IB_P r_bb_ib n_ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BB_IB_N b_bb_ib r_bb_ib vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BB_IB_P b_bb_ib r_bb_ib vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BB_IB_N b_bb_ib e_bb_ib m_bb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BB_IB_P b_bb_ib e_bb_ib_n m_bb vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BB_Q_N r_bb_q n_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BB_Q_P r_bb_q n_q vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BB_Q_N b_bb_q r_bb_q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BB_Q_P b_bb_q r_bb_q vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BB_Q_N b_bb_q e_bb_q m_bb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BB_Q_P b_bb_q e_bb_q_n m_bb vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_BB_QB_N r_bb_qb n_qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR_BB_QB_P r_bb_qb n_qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_BB_QB_N b_bb_qb r_bb_qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BB_QB_P b_bb_qb r_bb_qb vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT_BB_QB_N b_bb_qb e_bb_qb m_bb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BB_QB_P b_bb_qb e_bb_qb_n m_bb vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
Cw_i i vss 1f           $ 10 um from the cell edge to the input inverter
Cw_ib ib vss 1f
Cw_q q vss 1f
Cw_qb qb vss 1f
Cw_n_i n_i vss 3f       $ 30 um: each inverted phase to its four route inverters
Cw_n_ib n_ib vss 3f
Cw_n_q n_q vss 3f
Cw_n_qb n_qb vss 3f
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
