* retime: TSPC flop that clocks div on the pck rising edge, so fb edges sit on pck edges and the
* counters' delay variation drops out of the feedback edge.
*
* Ports: vdd vss pck div fb
*   pck   rail-to-rail clock from presc (oscillator / 4 or / 5), up to 725 MHz at ss.
*   div   from counters: high for one pck cycle a division, rising ~0.2 ns after a pck rising edge.
*   fb    to pfd: div as sampled at the pck rising edge that follows div rising, so fb rises one
*         pck cycle after div, at a fixed delay (this flop and the fb driver) from that pck edge, and
*         is high for one pck cycle.
* The flop's d is not(div), so its third stage (qb) is div as sampled, high for a single pck cycle:
* it never holds a 1 across an edge, and so never shows the dip that a TSPC third stage makes only
* when it holds a 1 across an edge.
* Sizing: as the counters' TSPC flop (near minimum, p/n = 2, FO4 51 ps tt / 65 ps ss in the kit
* tables); the
* evaluate stage is wide so the pck-to-fb delay is short and steady. fb drives the pfd's input
* inverters and 100 um of wire (~15 fF).
* Junctions: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um. Wire loads at 0.1 fF/um.
.subckt retime vdd vss pck div fb
XMI1 dn div vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ d = not div
XMI2 dn div vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ p/n = 2
XM1 x1 dn vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58     $ stage 1 (p-latch, open while pck is low): two pfets in series
XM2 x pck x1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58      $ same as XM1
XM3 x dn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58      $ stage 1 pull-down
XM4 y pck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ stage 2 precharge while pck is low
XM5 y x y1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58       $ stage 2 evaluate: wide, fast fall of y sets the pck-to-fb delay
XM6 y1 pck vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58    $ same as XM5
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ stage 3 pull-up: drives qb up as y falls (the fb rising edge)
XM8 qb pck z1 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98        $ stage 3 pull-down
XM9 z1 y vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98        $ same as XM8
XM10 fbn qb vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98     $ driver stage 1, fan-out ~3
XM11 fbn qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38   $ p/n = 2
XM12 fb fbn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ driver stage 2: ~20 fF (pfd input and wire)
XM13 fb fbn vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ p/n = 2
Cw_dn dn vss 0.3f    $ wire: 3 um
Cw_qb qb vss 0.3f    $ wire: 3 um
Cw_fbn fbn vss 0.3f  $ wire: 3 um
Cw_pck pck vss 1f    $ wire: 10 um inside the block
Cw_fb fb vss 1f      $ wire: 10 um inside the block
.ends retime
