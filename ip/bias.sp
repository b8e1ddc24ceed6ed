* bias: constant-gm beta-multiplier bias with start-up and enable (levels: block-interface page, "Bias").
* Ports: en 1.8 V logic, high on, low turns every current off and clamps every gate to a rail |
*   ib_cp, ib_mon 20 uA and ib_vco 100 uA sunk by nfet mirrors, saturated down to 0.5 V |
*   vb_cml gate of a diode nfet, L = 0.5, 10 uA per um of W (a gate net: consumers add gates only).

.subckt bias vdd vss en ib_cp ib_vco vb_cml ib_mon

* ---- enable: one inverter makes enb; clamps hold every gate at a rail while en is low ----
XMEI_P enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic inverter, static: minimum size
XMEI_N enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic inverter, static: minimum size
XMC_PG pg en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ en low: pfet gates to vdd, every pfet copy off
XMC_NG ng enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ en low: core nfet gates to vss
XMC_NR nref enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ en low: sink mirrors' gate to vss, ib_* off
XMC_VB vb_cml enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ en low: vb_cml to vss, every CML tail off

* ---- constant-gm core, 10 uA a branch (equations: datasheet, design notes) ----
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1 unit, gm/ID 14 at 1.25 uA/um; L = 2 for rout (gm/gds > 100)
XMN2 pg ng ns vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ K = 4 units, same finger as MN1 for matching
XRS ns vss vss sky130_fd_pr__res_high_po W=1 L=19.5                                                   $ Rs ~ 6.5 kohm, set on the bias bench for 10 uA a branch: gm1 = 1/Rs; res_high_po tc1 0.5e-3/K, small
XMP3 ng pg vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58           $ mirror, gm/ID 8 at 2 uA/um; L = 1 keeps Vsd mismatch error < 3 %
XMP4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58           $ diode of the pfet mirror, same unit as MP3

* ---- start-up: su is high while the core is dead, and MSI then pulls pg down ----
* (MSI sinks to vss, not into ng: at ss and -40 C a running core has pg below ng, and a
* device between them would then pull the core back; design failures note)
XMSU su enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ weak pull-up, ~1 uA: long L keeps the running cost small
XMSS su ng vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ senses the core: at ng of a running core it sinks >> the pull-up, su near vss
XMSI pg su vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ pulls pg down while su is high, so MP3 lifts ng; off once su falls
XMSD su enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ en low: su held at vss (no floating gate on MSI)

* ---- pfet copies of the core current ----
XMP5 nref pg vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ 2 units: 20 uA into the sinks' reference
XMP6 vb_cml pg vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 10 units: 100 uA into the vb_cml diode

* ---- vb_cml: the diode that presc, qdiv and vwin mirror (10 uA per um, L = 0.5) ----
XMVB vb_cml vb_cml vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fixed by the interface: L = 0.5, 100 uA in W = 10 (gm/ID ~9.5)
XCVB vb_cml vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20                                              $ 0.8 pF: holds vb_cml against kicks from the CML tails' gates

* ---- sinking mirrors: reference 20 uA in W = 8, L = 2 (2.4 uA/um, gm/ID 10, Vdsat ~ 0.15 V) ----
XMNR nref nref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ reference diode; L = 2: output stays within a few % from 0.5 to 1.1 V
XMO_CP ib_cp nref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 1:1, 20 uA
XMO_MON ib_mon nref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1:1, 20 uA
XMO_VCO ib_vco nref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 5:1, 100 uA
XCNR nref vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                                $ 0.2 pF: filters the reference gate

* ---- estimated wire loads (met1/met2, 0.1 fF/um) ----
Cw_pg pg vss 6f          $ 60 um: pfet gate rail across MP3..MP6
Cw_ng ng vss 3f          $ 30 um
Cw_nref nref vss 5f      $ 50 um: across the four sink devices
Cw_vb_cml vb_cml vss 3f  $ 30 um inside the cell; the route to the consumers is the top level's
Cw_ib_cp ib_cp vss 2f    $ 20 um to the cell edge
Cw_ib_vco ib_vco vss 2f  $ 20 um
Cw_ib_mon ib_mon vss 2f  $ 20 um
Cw_su su vss 1f          $ 10 um
Cw_enb enb vss 3f        $ 30 um: enb runs to the four clamps

.ends bias
