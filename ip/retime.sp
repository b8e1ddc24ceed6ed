* retime: TSPC flop (ports vdd vss pck div fb): fb = div as sampled at the pck rising edge, so fb rises at a fixed
* delay after the pck edge that follows div rising and the counters' delay drops out. Figures: the datasheet.
.subckt retime vdd vss pck div fb
XMI1 dn div vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ d = not div: the third stage (qb) is div as sampled, high one cycle, so it never holds a 1 across an edge (no dip)
XMI2 dn div vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ p/n = 2
XM1 x1 dn vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58     $ stage 1 (p-latch, open while pck is low): two pfets in series
XM2 x pck x1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58      $ same as XM1
XM3 x dn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58      $ stage 1 pull-down
XM4 y pck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ stage 2 precharge while pck is low
XM5 y x y1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58       $ stage 2 evaluate: wide, fast fall of y sets the pck-to-fb delay
XM6 y1 pck vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58    $ same as XM5
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ stage 3 pull-up: drives qb up as y falls (the fb rising edge)
XM8 qb pck z1 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98        $ stage 3 pull-down
XM9 z1 y vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98        $ same as XM8
XM10 fbn qb vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98     $ driver stage 1, fan-out ~3
XM11 fbn qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38   $ p/n = 2
XM12 fb fbn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ driver stage 2: ~20 fF (pfd input and wire)
XM13 fb fbn vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ p/n = 2
Cw_dn dn vss 0.3f    $ wire: 3 um
Cw_qb qb vss 0.3f    $ wire: 3 um
Cw_fbn fbn vss 0.3f  $ wire: 3 um
Cw_pck pck vss 1f    $ wire: 10 um inside the block
Cw_fb fb vss 1f      $ wire: 10 um inside the block
.ends retime
