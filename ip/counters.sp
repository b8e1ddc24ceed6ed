* counters: TSPC pulse-swallow counters P (5..7) and S (0..3) for the 4/5 prescaler, and cg[1:0], a 2-bit Johnson
* (Gray) count of pck for the band search. Every flop clocks on the pck rising edge. Figures: the datasheet.
*
* Sampling of P and S (the structural relation a measurement uses): p2..p0 and s1 s0 are sampled at the pck
* rising edge that launches div rising edge k (the load edge) and set the division from div rising edge k to
* k+1: "the oscillator cycles between div rising edge k and k+1 equal 4P+S sampled at the pck rising edge that
* launches div rising edge k". A change of P or S 0.1..0.5 ns after div rising edge k sets the next division.
* mc = (S count not 0) is high for the S pck cycles after the load edge; with S = 0 it stays low all division.

* TSPC positive-edge flop: qb = not(d) and q = d, both as sampled at the ck rising edge. Near minimum, p/n = 2
* (kit tables: own inverter FO4 51 ps tt, 65 ps ss): the longest path, flop + NOR3 + inverter + AOI + stage 1,
* is about six FO4, 0.4 ns at ss, against 1.38 ns of pck at 725 MHz.
.subckt cnt_dff vdd vss ck d qb q
XM1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58     $ stage 1 (p-latch, open while ck is low): two pfets in series
XM2 x ck x1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58       $ same as XM1
XM3 x d vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58      $ stage 1 pull-down
XM4 y ck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ stage 2 precharge while ck is low
XM5 y x y1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ stage 2 evaluate: strong, so y falls before stage 3 dips far
XM6 y1 ck vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ same as XM5
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58     $ stage 3 pull-up
XM8 qb ck z1 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98        $ stage 3 pull-down, weak: limits the dip while y falls
XM9 z1 y vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98        $ same as XM8
XM10 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58    $ output inverter: fan-out ~3
XM11 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ p/n = 2
.ends cnt_dff

* Inverter.
.subckt cnt_inv vdd vss a y
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58      $ near minimum; fan-out <= 4
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ p/n = 2
.ends cnt_inv

* y = not(a or b)
.subckt cnt_nor2 vdd vss a b y
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58     $ as the inverter
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58     $ as the inverter
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ two in series: 2x the inverter's pfet
XMPB y b m vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ same as XMPA
.ends cnt_nor2

* y = not(a or b or c)
.subckt cnt_nor3 vdd vss a b c y
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58     $ as the inverter
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58     $ as the inverter
XMNC y c vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58     $ as the inverter
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ three in series: 2x (not 3x) keeps the terminal-count load small
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ same as XMPA
XMPC y c m2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ same as XMPA
.ends cnt_nor3

* y = not(a1*a2 + b1*b2)
.subckt cnt_aoi22 vdd vss a1 a2 b1 b2 y
XMNA1 y a1 na vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ two in series: 2x the inverter's nfet
XMNA2 na a2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same
XMNB1 y b1 nb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ same
XMNB2 nb b2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same
XMPA1 pm a1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ two in series: 2x the inverter's pfet
XMPA2 pm a2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same
XMPB1 y b1 pm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same
XMPB2 y b2 pm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same
.ends cnt_aoi22

* y = not(a1*a2 + b1*b2*b3)
.subckt cnt_aoi32 vdd vss a1 a2 b1 b2 b3 y
XMNA1 y a1 na vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ two in series: 2x the inverter's nfet
XMNA2 na a2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same
XMNB1 y b1 nb1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ three in series: 3x the inverter's nfet
XMNB2 nb1 b2 nb2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same
XMNB3 nb2 b3 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same
XMPA1 pm a1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ two in series: 2x the inverter's pfet
XMPA2 pm a2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same
XMPB1 y b1 pm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same
XMPB2 y b2 pm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same
XMPB3 y b3 pm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same
.ends cnt_aoi32

.subckt counters vdd vss pck p2 p1 p0 s1 s0 mc div cg1 cg0

* ---- P counter: c2 c1 c0 counts P, P-1, .., 1; loads P when it stands at 1 (tc); no reset: any count reaches 1 in 7 cycles ----
* Each flop's d is the complement of the next count, so its qb is the count (c) and q its complement (cb).
XTC  vdd vss c2 c1 c0b tc cnt_nor3          $ tc = (count = 1) = not c2 and not c1 and c0
XTCB vdd vss tc tcb cnt_inv
XZ   vdd vss c1 c0 z cnt_nor2               $ z = borrow into bit 2 = not c1 and not c0
XZB  vdd vss z zb cnt_inv
XN1  vdd vss c1 c0b c1b c0 n1 cnt_aoi22     $ n1 = bit 1 of count-1 = c1 xnor c0
XN2  vdd vss c2 z c2b zb n2 cnt_aoi22       $ n2 = bit 2 of count-1 = c2 xor z
XD0  vdd vss tc p0 tcb c0b dc0 cnt_aoi22    $ dc0 = not(tc ? p0 : not c0)
XD1  vdd vss tc p1 tcb n1 dc1 cnt_aoi22     $ dc1 = not(tc ? p1 : n1)
XD2  vdd vss tc p2 tcb n2 dc2 cnt_aoi22     $ dc2 = not(tc ? p2 : n2)
XF0  vdd vss pck dc0 c0 c0b cnt_dff
XF1  vdd vss pck dc1 c1 c1b cnt_dff
XF2  vdd vss pck dc2 c2 c2b cnt_dff

* ---- S counter: sc1 sc0 loads S at the load edge, counts down to 0 and holds ----
XDS0 vdd vss tc s0 tcb sc1 sc0b ds0 cnt_aoi32   $ ds0 = not(tc ? s0 : sc1 and not sc0)  (3->2->1->0->0)
XDS1 vdd vss tc s1 tcb sc1 sc0 ds1 cnt_aoi32    $ ds1 = not(tc ? s1 : sc1 and sc0)
XFS0 vdd vss pck ds0 sc0 sc0b cnt_dff
XFS1 vdd vss pck ds1 sc1 sc1b cnt_dff
XMC0 vdd vss sc1 sc0 mcn cnt_nor2               $ mcn = (S count = 0); mc = not mcn
XMCP mc mcn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mc driver: ~10 fF (presc's mc gates + 100 um wire); its rise has a whole pck cycle
XMCD mc mcn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds mc low at S = 0: W = 1 let the prescaler's kicks reach 6.4 mV at ss (limit 6 mV)

* ---- div: the terminal count, sampled at the load edge ----
* d = not tc, so qb (divq) = tc as sampled: high for the one pck cycle after the load edge.
XFD  vdd vss pck tcb divq divqb cnt_dff
XDV1 divd divq vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ buffer stage 1
XDV2 divd divq vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ p/n = 2
XDV3 div divd vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58    $ driver: retime input, the MASH clock's kit buffer and 150 um of wire (~25 fF)
XDV4 div divd vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ p/n = 2

* ---- cg[1:0]: Johnson count of pck, 00 -> 01 -> 11 -> 10; all four states are in the cycle (no reset) ----
* A flop's qb is not(d): j0 = not j1 (the count's bit 0), j1 = j0 (bit 1). The qb nodes dip when they hold a 1
* across an edge; cg is taken from each flop's q through one more inverter, whose own input (q) only bumps.
XFJ0 vdd vss pck j1 j0 j0b cnt_dff           $ d = j1: qb = next bit 0 = not j1
XFJ1 vdd vss pck j0b j1 j1b cnt_dff          $ d = not j0: qb = next bit 1 = j0
XGD0N cg0 j0b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cg0 driver: a kit cell input (~2 fF) and 100 um to the logic (10 fF), fan-out ~4
XGD0P cg0 j0b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ p/n = 2
XGD1N cg1 j1b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cg1 driver: as cg0
XGD1P cg1 j1b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ p/n = 2
Cw_j0 j0 vss 0.5f     $ wire: 5 um
Cw_j1 j1 vss 0.5f     $ wire: 5 um
Cw_j0b j0b vss 0.5f   $ wire: 5 um
Cw_j1b j1b vss 0.5f   $ wire: 5 um
Cw_cg0 cg0 vss 1f     $ wire: 10 um inside the block
Cw_cg1 cg1 vss 1f     $ wire: 10 um inside the block

* ---- wire loads ----
Cw_pck pck vss 8f     $ wire: 80 um of clock spine along nine flops
Cw_tc tc vss 1.5f     $ wire: 15 um to five AOIs
Cw_tcb tcb vss 1.5f   $ wire: 15 um to five AOIs and the div flop
Cw_c0 c0 vss 1f       $ wire: 10 um
Cw_c1 c1 vss 1f       $ wire: 10 um
Cw_c2 c2 vss 1f       $ wire: 10 um
Cw_c0b c0b vss 1f     $ wire: 10 um
Cw_c1b c1b vss 1f     $ wire: 10 um
Cw_c2b c2b vss 1f     $ wire: 10 um
Cw_sc0 sc0 vss 1f     $ wire: 10 um
Cw_sc1 sc1 vss 1f     $ wire: 10 um
Cw_p p2 vss 0.5f      $ wire: 5 um inside the block, each code bit
Cw_p1 p1 vss 0.5f     $ wire: 5 um
Cw_p0 p0 vss 0.5f     $ wire: 5 um
Cw_s1 s1 vss 0.5f     $ wire: 5 um
Cw_s0 s0 vss 0.5f     $ wire: 5 um
Cw_mc mc vss 2f       $ wire: 20 um inside the block
Cw_div div vss 2f     $ wire: 20 um inside the block
.ends counters
