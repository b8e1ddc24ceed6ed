* mon: quadrature and duty monitor, first cut: XOR pair, two-pole RC averages, chopping, StrongARM comparator.
* Ports: i ib q qb phases in, 1.8 V CMOS, ~3 fF each | sel2..sel0, chop static logic (sel2 0 quadrature, 1 duty of
*   sel1 sel0 = I, Ib, Q, Qb; chop swaps the XOR paths and dec's sense) | clk rising edge decides | ibias 20 uA sunk
*   by bias (ib_mon) | dec 1.8 V CMOS, held between clk edges: 1 when Q lags I by > 90 deg, or duty > 50 %.

.subckt mon vdd vss i ib q qb sel2 sel1 sel0 chop clk ibias dec

* ---- phase inputs: one inverter each, nfet 0.42 / pfet 1.0: pfet_01v8 at 2.4x the nfet's width
* (kit tables, tt, L 0.15, full gate drive: 452 against 150 uA/um, 3.0x) keeps rise and fall close;
* input ~1.7 fF (cgg 1.33 and 1.13 fF/um, same tables) plus 1 fF of wire ----
XMIN_I_N n_i i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter: the phase's only load
XMIN_I_P n_i i vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN_IB_N n_ib ib vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN_IB_P n_ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN_Q_N n_q q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN_Q_P n_q q vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN_QB_N n_qb qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN_QB_P n_qb qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- decoder (static): one-hot duty select, chop terms, route enables, forces ----
XD_S2B sel2 vss vss vdd vdd quad sky130_fd_sc_hd__inv_1          $ quad = sel2 low
XD_S1B sel1 vss vss vdd vdd s1b sky130_fd_sc_hd__inv_1
XD_S0B sel0 vss vss vdd vdd s0b sky130_fd_sc_hd__inv_1
XD_CB chop vss vss vdd vdd c0 sky130_fd_sc_hd__inv_1              $ c0 = chop low; chop itself is c1
XD_DI sel2 s1b s0b vss vss vdd vdd d_i sky130_fd_sc_hd__and3_1
XD_DIB sel2 s1b sel0 vss vss vdd vdd d_ib sky130_fd_sc_hd__and3_1
XD_DQ sel2 sel1 s0b vss vss vdd vdd d_q sky130_fd_sc_hd__and3_1
XD_DQB sel2 sel1 sel0 vss vss vdd vdd d_qb sky130_fd_sc_hd__and3_1
XD_QI s1b s0b quad vss vss vdd vdd qd_i sky130_fd_sc_hd__a21o_1   $ quadrature or duty of I: I is routed
XD_EI0 c0 qd_i vss vss vdd vdd e_i0 sky130_fd_sc_hd__and2_1        $ I -> Aa
XD_EI1 chop qd_i vss vss vdd vdd e_i1 sky130_fd_sc_hd__and2_1      $ I -> Ba
XD_EIB0 c0 d_ib vss vss vdd vdd e_ib0 sky130_fd_sc_hd__and2_1      $ Ib -> Aa, Ab
XD_EIB1 chop d_ib vss vss vdd vdd e_ib1 sky130_fd_sc_hd__and2_1    $ Ib -> Ba, Bb
XD_EQ0 c0 d_q vss vss vdd vdd e_q0 sky130_fd_sc_hd__and2_1         $ Q -> Aa, Ab (duty)
XD_EQB1 chop d_qb vss vss vdd vdd e_qb1 sky130_fd_sc_hd__and2_1    $ Qb -> Ba, Bb (duty)
XD_AAQB chop quad c0 d_qb vss vss vdd vdd e_aa_qb sky130_fd_sc_hd__a22o_1  $ Qb -> Aa: quadrature chop 1, or duty of Qb chop 0
XD_ABI chop quad c0 d_i vss vss vdd vdd e_ab_i sky130_fd_sc_hd__a22o_1      $ I -> Ab: quadrature chop 1, or duty of I chop 0
XD_BBI c0 quad chop d_i vss vss vdd vdd e_bb_i sky130_fd_sc_hd__a22o_1      $ I -> Bb: quadrature chop 0, or duty of I chop 1
XD_ABQB quad d_qb c0 vss vss vdd vdd e_ab_qb sky130_fd_sc_hd__o21a_1        $ Qb -> Ab: quadrature chop 0, or duty of Qb chop 0
XD_BBQ quad d_q chop vss vss vdd vdd e_bb_q sky130_fd_sc_hd__o21a_1         $ Q -> Bb: quadrature chop 1, or duty of Q chop 1
XD_BAQ c0 quad chop d_q vss vss vdd vdd e_ba_q sky130_fd_sc_hd__a22o_1     $ Q -> Ba: quadrature chop 0, or duty of Q chop 1
XD_FAB sel2 chop vss vss vdd vdd fn_ab sky130_fd_sc_hd__and2_1     $ duty, chop 1: pin Ab held at 1 (node m_ab to vss)
XD_FAA sel2 chop vss vss vdd vdd fpb_aa sky130_fd_sc_hd__nand2_1   $ duty, chop 1: pin Aa held at 0 (node m_aa to vdd, active low)
XD_FBA sel2 c0 vss vss vdd vdd fn_ba sky130_fd_sc_hd__and2_1       $ duty, chop 0: pin Ba held at 1
XD_FBB sel2 c0 vss vss vdd vdd fpb_bb sky130_fd_sc_hd__nand2_1     $ duty, chop 0: pin Bb held at 0 (active low)

* complements of the enables for the transmission gates
XD_NBB_Q e_bb_q vss vss vdd vdd e_bb_q_n sky130_fd_sc_hd__inv_1
XD_NAB_QB e_ab_qb vss vss vdd vdd e_ab_qb_n sky130_fd_sc_hd__inv_1
XD_NBB_I e_bb_i vss vss vdd vdd e_bb_i_n sky130_fd_sc_hd__inv_1
XD_NAB_I e_ab_i vss vss vdd vdd e_ab_i_n sky130_fd_sc_hd__inv_1
XD_NI0 e_i0 vss vss vdd vdd e_i0_n sky130_fd_sc_hd__inv_1
XD_NI1 e_i1 vss vss vdd vdd e_i1_n sky130_fd_sc_hd__inv_1
XD_NIB0 e_ib0 vss vss vdd vdd e_ib0_n sky130_fd_sc_hd__inv_1
XD_NIB1 e_ib1 vss vss vdd vdd e_ib1_n sky130_fd_sc_hd__inv_1
XD_NQ0 e_q0 vss vss vdd vdd e_q0_n sky130_fd_sc_hd__inv_1
XD_NQB1 e_qb1 vss vss vdd vdd e_qb1_n sky130_fd_sc_hd__inv_1
XD_NAA_QB e_aa_qb vss vss vdd vdd e_aa_qb_n sky130_fd_sc_hd__inv_1
XD_NBA_Q e_ba_q vss vss vdd vdd e_ba_q_n sky130_fd_sc_hd__inv_1

* ---- routes: each phase's inverter drives four route inverters, one per XOR pin, so the phase's
* load is the same four gates in every mode; each route reaches its pin node m_* through a
* transmission gate. Earlier nand-gated routes loaded a phase by its number of enabled routes (I ran
* 8 ps late of Q) and the kit cells' hvt pull-ups shrank each pin's high time by 150 ps at tt:
* failures note. ----
XMB_AA_I_N b_aa_i n_i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ route inverter, as the input's
XMB_AA_I_P b_aa_i n_i vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_AA_I_N b_aa_i e_i0 m_aa vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ transmission gate: ~2 kohm into ~6 fF, 12 ps
XMT_AA_I_P b_aa_i e_i0_n m_aa vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AA_IB_N b_aa_ib n_ib vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_AA_IB_P b_aa_ib n_ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_AA_IB_N b_aa_ib e_ib0 m_aa vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AA_IB_P b_aa_ib e_ib0_n m_aa vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AA_Q_N b_aa_q n_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_AA_Q_P b_aa_q n_q vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_AA_Q_N b_aa_q e_q0 m_aa vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AA_Q_P b_aa_q e_q0_n m_aa vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AA_QB_N b_aa_qb n_qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_AA_QB_P b_aa_qb n_qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_AA_QB_N b_aa_qb e_aa_qb m_aa vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AA_QB_P b_aa_qb e_aa_qb_n m_aa vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AB_I_N b_ab_i n_i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_AB_I_P b_ab_i n_i vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_AB_I_N b_ab_i e_ab_i m_ab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AB_I_P b_ab_i e_ab_i_n m_ab vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AB_IB_N b_ab_ib n_ib vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_AB_IB_P b_ab_ib n_ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_AB_IB_N b_ab_ib e_ib0 m_ab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AB_IB_P b_ab_ib e_ib0_n m_ab vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AB_Q_N b_ab_q n_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_AB_Q_P b_ab_q n_q vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_AB_Q_N b_ab_q e_q0 m_ab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AB_Q_P b_ab_q e_q0_n m_ab vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_AB_QB_N b_ab_qb n_qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_AB_QB_P b_ab_qb n_qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_AB_QB_N b_ab_qb e_ab_qb m_ab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_AB_QB_P b_ab_qb e_ab_qb_n m_ab vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BA_I_N b_ba_i n_i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_BA_I_P b_ba_i n_i vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_BA_I_N b_ba_i e_i1 m_ba vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BA_I_P b_ba_i e_i1_n m_ba vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BA_IB_N b_ba_ib n_ib vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_BA_IB_P b_ba_ib n_ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_BA_IB_N b_ba_ib e_ib1 m_ba vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BA_IB_P b_ba_ib e_ib1_n m_ba vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BA_Q_N b_ba_q n_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_BA_Q_P b_ba_q n_q vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_BA_Q_N b_ba_q e_ba_q m_ba vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BA_Q_P b_ba_q e_ba_q_n m_ba vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BA_QB_N b_ba_qb n_qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_BA_QB_P b_ba_qb n_qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_BA_QB_N b_ba_qb e_qb1 m_ba vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BA_QB_P b_ba_qb e_qb1_n m_ba vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BB_I_N b_bb_i n_i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_BB_I_P b_bb_i n_i vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_BB_I_N b_bb_i e_bb_i m_bb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BB_I_P b_bb_i e_bb_i_n m_bb vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BB_IB_N b_bb_ib n_ib vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_BB_IB_P b_bb_ib n_ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_BB_IB_N b_bb_ib e_ib1 m_bb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BB_IB_P b_bb_ib e_ib1_n m_bb vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BB_Q_N b_bb_q n_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_BB_Q_P b_bb_q n_q vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_BB_Q_N b_bb_q e_bb_q m_bb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BB_Q_P b_bb_q e_bb_q_n m_bb vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB_BB_QB_N b_bb_qb n_qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB_BB_QB_P b_bb_qb n_qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT_BB_QB_N b_bb_qb e_qb1 m_bb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT_BB_QB_P b_bb_qb e_qb1_n m_bb vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- pin nodes: held by a force device while no route is on (duty mode), then one inverter to the XOR ----
XMF_AA_N m_aa vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ m to vss (pin 1) when forced; every pin node carries both devices, alike
XMF_AA_P m_aa fpb_aa vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_AA_N p_aa m_aa vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pin inverter: drives the XOR input (~2.6 fF) and 10 um
XMP_AA_P p_aa m_aa vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF_AB_N m_ab fn_ab vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF_AB_P m_ab vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_AB_N p_ab m_ab vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_AB_P p_ab m_ab vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF_BA_N m_ba fn_ba vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF_BA_P m_ba vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_BA_N p_ba m_ba vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_BA_P p_ba m_ba vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF_BB_N m_bb vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF_BB_P m_bb fpb_bb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_BB_N p_bb m_bb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_BB_P p_bb m_bb vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- the XOR pair: the leading phase on pin A of both, so the pins' delay difference is common to both averages ----
XX_A p_aa p_ba vss vss vdd vdd x_a sky130_fd_sc_hd__xor2_1
XX_B p_ab p_bb vss vss vdd vdd x_b sky130_fd_sc_hd__xor2_1

* ---- RC averages: two poles a side, tau ~30 ns each ----
XRA1 x_a a1 vss sky130_fd_pr__res_xhigh_po W=1 L=14                                   $ ~30 kohm (2 kohm/sq): R1
XCA1 a1 vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22                                      $ ~1.0 pF: tau1 ~30 ns
XRA2 a1 a2 vss sky130_fd_pr__res_xhigh_po W=1 L=28                                    $ ~60 kohm: R2, twice R1 so the second pole loads the first little
XCA2 a2 vss sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5                                  $ ~0.5 pF: tau2 ~30 ns; holds the comparator's kickback to a few mV
XRB1 x_b b1 vss sky130_fd_pr__res_xhigh_po W=1 L=14
XCB1 b1 vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XRB2 b1 b2 vss sky130_fd_pr__res_xhigh_po W=1 L=28
XCB2 b2 vss sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5

* ---- clock buffer ----
XK1 clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
XK2 clkb vss vss vdd vdd ck sky130_fd_sc_hd__inv_2                                    $ drives the tail and four reset pfets (~12 fF)

* ---- StrongARM comparator: ck low resets, ck high decides; o1 falls when a2 > b2 ----
XM_T tn ck vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ tail switch: strong, settles in < 100 ps
XM_1 x1 a2 tn vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ input pair: W*L = 2 um2 for ~5 mV offset (1 sigma); chopping removes it
XM_2 x2 b2 tn vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_3 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ nfet latch
XM_4 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ pfet latch
XM_6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_R1 o1 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset of the outputs
XM_R2 o2 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM_R3 x1 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset of the pair's drains: no memory of the last decision
XM_R4 x2 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- hold the decision (nand SR latch) and apply the chop sense ----
XL_1 o1 qn vss vss vdd vdd qr sky130_fd_sc_hd__nand2_1        $ qr = 1 when o1 fell: a2 > b2
XL_2 o2 qr vss vss vdd vdd qn sky130_fd_sc_hd__nand2_1
XO_D qr chop vss vss vdd vdd dec sky130_fd_sc_hd__xor2_1       $ comparator's sense follows chop

* ---- bias termination ----
XM_IB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ the consumer's diode (interface): 20 uA, pin ~1.0 V

* ---- estimated wire loads (met1/met2, 0.1 fF/um) ----
Cw_i i vss 1f           $ 10 um from the cell edge to the input inverter
Cw_ib ib vss 1f
Cw_q q vss 1f
Cw_qb qb vss 1f
Cw_n_i n_i vss 3f       $ 30 um: each inverted phase to its four route gates
Cw_n_ib n_ib vss 3f
Cw_n_q n_q vss 3f
Cw_n_qb n_qb vss 3f
Cw_m_aa m_aa vss 1f     $ 10 um: the four gates' common node
Cw_m_ab m_ab vss 1f
Cw_m_ba m_ba vss 1f
Cw_m_bb m_bb vss 1f
Cw_p_aa p_aa vss 1f     $ 10 um pin inverter -> XOR, each pin alike
Cw_p_ab p_ab vss 1f
Cw_p_ba p_ba vss 1f
Cw_p_bb p_bb vss 1f
Cw_x_a x_a vss 1f       $ 10 um XOR -> R1
Cw_x_b x_b vss 1f
Cw_a2 a2 vss 2f         $ 20 um average -> comparator
Cw_b2 b2 vss 2f
Cw_ck ck vss 2f         $ 20 um
Cw_o1 o1 vss 1f
Cw_o2 o2 vss 1f
Cw_dec dec vss 3f       $ 30 um to the cell edge
Cw_ibias ibias vss 1f

.ends mon
