* counters: TSPC pulse-swallow counters P (5..7) and S (0..3) for the 4/5 prescaler.
*
* Ports: vdd vss pck p2 p1 p0 s1 s0 mc div
*   pck       rail-to-rail clock from presc: the oscillator divided by 4 (mc low) or 5 (mc high),
*             up to 725 MHz at ss. Every flop here clocks on the pck RISING edge.
*   p2..p0    P, 5..7; s1 s0: S, 0..3, S < P. CMOS levels from kit buffers (the MASH through
*             d_cosim) or tied as tie cells would tie them.
*   mc        modulus control to presc, high while the S counter is not zero.
*   div       rail-to-rail clock, high for one pck cycle in each division: one rising edge a division.
*
* Counting. The P counter counts P, P-1, .., 1; on the pck rising edge at which it stands at 1
* (the load edge) it loads P and the S counter loads S, and the div flop, reading the terminal
* count, launches div rising. The S counter then counts down to 0 and holds there; mc = (S count
* not 0) is high for the S pck cycles after the load edge. presc reads mc at the pck rising edge that
* follows, so the S cycles of pck at /5 are the 2nd..(S+1)th of the division, inside it since S < P.
*
* Sampling of P and S (the structural relation a measurement uses):
*   p2..p0 and s1 s0 are sampled at the pck rising edge that launches div rising edge k (the load
*   edge); they set the division from div rising edge k to div rising edge k+1, and
*   "the oscillator cycles between div rising edge k and k+1 equal 4P+S sampled at the pck rising
*   edge that launches div rising edge k" (P, S as on p2..p0, s1 s0 just before that edge).
*   A change of P or S 0.1..0.5 ns after div rising edge k therefore sets the division from div
*   rising edge k+1 to k+2. It is safe: div rises 0.13 ns (ff) to 0.23 ns (ss) after the load edge
*   (divider_chain bench, schematic), so such a change comes >= 0.23 ns after the edge at which the
*   flops sampled, and >= 5 pck cycles (>= 6.8 ns at 725 MHz) before the next load edge. The
*   divider_chain bench changes P and S 0.3 ns after div rising, and also 0.1 ns (ff) and 0.5 ns (ss).
*   With S = 0 the S counter loads 0 and mc stays low for the whole division, so pck is then exactly
*   the oscillator divided by 4 (the band search counts pck so).
*
* Flops are TSPC (true single-phase clock, positive edge). The third stage of a TSPC flop can dip
* when it holds a 1 across an edge; div is taken from a flop whose held level across edges is 0
* (it is high for a single cycle, P >= 2), so div carries no such dip. Internal nodes that dip are
* read only at the next edge. mc may dip just after a pck edge; presc reads it only at the next.
* After power-up the counters need no reset: any P count reaches 1 within 7 cycles.
*
* Sizing: pck at 725 MHz at ss is 1.38 ns; the longest path (flop, NOR3, inverter, AOI, flop's first
* stage) is about six gate delays, ~0.4 ns at the kit tables' FO4 of 65 ps at ss (own inverter,
* n 1 um / p 2 um; 51 ps tt). Logic at near minimum size, p/n = 2 (kit tables, tt: pfet L = 0.15
* carries 40 uA/um at |Vgs| 1.18 V where the nfet carries 164 uA/um; p/n = 2, not 4, trades a
* slower rise for half the clock and input load).
* Junctions: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um. Wire loads at 0.1 fF/um.

* TSPC positive-edge flop: qb = not(d) and q = d, both as sampled at the ck rising edge.
.subckt cnt_dff vdd vss ck d qb q
XM1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58     $ stage 1 (p-latch, open while ck is low): two pfets in series
XM2 x ck x1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58       $ same as XM1
XM3 x d vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58      $ stage 1 pull-down
XM4 y ck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ stage 2 precharge while ck is low
XM5 y x y1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ stage 2 evaluate: strong, so y falls before stage 3 dips far
XM6 y1 ck vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ same as XM5
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58     $ stage 3 pull-up
XM8 qb ck z1 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98        $ stage 3 pull-down, weak: limits the dip while y falls
XM9 z1 y vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98        $ same as XM8
XM10 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58    $ output inverter: fan-out ~3
XM11 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ p/n = 2
.ends cnt_dff

* Inverter.
.subckt cnt_inv vdd vss a y
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58      $ near minimum; fan-out <= 4
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ p/n = 2
.ends cnt_inv

* y = not(a or b)
.subckt cnt_nor2 vdd vss a b y
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58     $ as the inverter
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58     $ as the inverter
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ two in series: 2x the inverter's pfet
XMPB y b m vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ same as XMPA
.ends cnt_nor2

* y = not(a or b or c)
.subckt cnt_nor3 vdd vss a b c y
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58     $ as the inverter
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58     $ as the inverter
XMNC y c vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58     $ as the inverter
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ three in series: 2x (not 3x) keeps the terminal-count load small
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ same as XMPA
XMPC y c m2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ same as XMPA
.ends cnt_nor3

* y = not(a1*a2 + b1*b2)
.subckt cnt_aoi22 vdd vss a1 a2 b1 b2 y
XMNA1 y a1 na vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ two in series: 2x the inverter's nfet
XMNA2 na a2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same
XMNB1 y b1 nb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ same
XMNB2 nb b2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same
XMPA1 pm a1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ two in series: 2x the inverter's pfet
XMPA2 pm a2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same
XMPB1 y b1 pm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same
XMPB2 y b2 pm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same
.ends cnt_aoi22

* y = not(a1*a2 + b1*b2*b3)
.subckt cnt_aoi32 vdd vss a1 a2 b1 b2 b3 y
XMNA1 y a1 na vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ two in series: 2x the inverter's nfet
XMNA2 na a2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same
XMNB1 y b1 nb1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ three in series: 3x the inverter's nfet
XMNB2 nb1 b2 nb2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same
XMNB3 nb2 b3 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same
XMPA1 pm a1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ two in series: 2x the inverter's pfet
XMPA2 pm a2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same
XMPB1 y b1 pm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same
XMPB2 y b2 pm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same
XMPB3 y b3 pm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same
.ends cnt_aoi32

.subckt counters vdd vss pck p2 p1 p0 s1 s0 mc div

* ---- P counter: c2 c1 c0 counts P, P-1, .., 1; loads P when it stands at 1 (tc) ----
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
XMCP mc mcn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mc driver: ~10 fF (presc's mc gates + 100 um wire) in < 0.1 ns
XMCD mc mcn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ p/n = 2

* ---- div: the terminal count, sampled at the load edge ----
* d = not tc, so qb (divq) = tc as sampled: high for the one pck cycle after the load edge.
XFD  vdd vss pck tcb divq divqb cnt_dff
XDV1 divd divq vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ buffer stage 1
XDV2 divd divq vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ p/n = 2
XDV3 div divd vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58    $ driver: retime input, the MASH clock's kit buffer and 150 um of wire (~25 fF)
XDV4 div divd vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ p/n = 2

* ---- wire loads ----
Cw_pck pck vss 6f     $ wire: 60 um of clock spine along seven flops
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
