* cp: current-steering charge pump, Icp = 10 x vref / R0 (vref a tap of vdd, R0 of R1's type), up matched
* to dn at vctrl by a replica loop; the idle branch is held at vctrl by buffer A1; hold parks vctrl at vmid.
.subckt cp vdd vss up upb dn dnb ib hold icp1 icp0 vctrl

* ---- bias from ib (20 uA sunk by the bias block's nfet mirror)
XMPB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ diode at the ib pin, 40 um: 0.5 uA/um, |Vgs| ~ 1.20 V at ss (13.7 uA, 1.71 V, -40 C), so the ib pin stays >= 0.5 V for the bias block's sinking mirror (20 um left it 0.47 V)
XMPT0 t0 ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ A0 tail 5 uA (1/4 of the diode)
XMPT1 t1p ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ A1 pfet-pair tail 20 uA (1:1)
XMPT2 t2p ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ A2 pfet-pair tail 5 uA (1/4)
XMPN vnb ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 uA into the nfet bias diode (1/2)
XMNBD vnb vnb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet bias diode, 2.5 uA/um: gm/ID ~ 12
XMNT1 t1n vnb vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ A1 nfet-pair tail 20 uA (2x)
XMNT2 t2n vnb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ A2 nfet-pair tail 5 uA (1/2)

* ---- reference divider of vdd (res_high_po W = 0.69, 471 ohm/um: 144 units of 1 kohm, 12.5 uA at 1.8 V)
XRD0 vss tp0 vss sky130_fd_pr__res_high_po W=0.69 L=62.58  $ 30 units: tap 0 = 30/144 vdd (0.75 x)
XRD1 tp0 tp1 vss sky130_fd_pr__res_high_po W=0.69 L=9.50  $ 5 units: tap 1 = 35/144 (0.875 x)
XRD2 tp1 tp2 vss sky130_fd_pr__res_high_po W=0.69 L=9.50  $ tap 2 = 40/144 (1.0 x, 0.50 V at 1.8 V)
XRD3 tp2 tp3 vss sky130_fd_pr__res_high_po W=0.69 L=9.50  $ tap 3 = 45/144 (1.125 x)
XRD4 tp3 vmid vss sky130_fd_pr__res_high_po W=0.69 L=47.72  $ vmid = 68/144 vdd (0.85 V at 1.8 V): the park level
XRD5 vmid vdd vss sky130_fd_pr__res_high_po W=0.69 L=160.24  $ 76 units to vdd

* ---- icp[1:0] decode: two levels of pass gates pick the tap (no current flows through them); code 10 nominal
XMNI0 icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static inverters
XMPI0 icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI1 icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1 icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNSA tp0 icp0b mlo vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pass gate, minimum: carries no DC current
XMPSA tp0 icp0 mlo vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSB tp1 icp0 mlo vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSB tp1 icp0b mlo vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSC tp2 icp0b mhi vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSC tp2 icp0 mhi vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSD tp3 icp0 mhi vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSD tp3 icp0b mhi vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSE mlo icp1b vref vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSE mlo icp1 vref vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSF mhi icp1 vref vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSF mhi icp1b vref vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- A0 and MN0: I0 = vref / R0 (pfet-input five-transistor amplifier; input 0.375..0.56 V)
XMA01 a0d vref t0 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ input pair, 2.5 uA each: gm/ID ~ 15 (non-inverting side)
XMA02 vg0 vr t0 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ input pair (inverting side, feedback from R0)
XMA03 a0d a0d vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror load, 2.5 uA/um
XMA04 vg0 a0d vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror load output
XMN0 vp0 vg0 vr vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ follower into R0, 30 uA: 3 uA/um
XR0 vr vss vss sky130_fd_pr__res_high_po W=0.69 L=34.27  $ R0 = 16.67 kohm: I0 = 0.50 V / R0 = 30 uA; R1's type and width, so Icp x R1 holds over corners
XMP0 vp0 vp0 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ I0 diode, 1 uA/um
XMP1 vbn vp0 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ copies I0 into the nfet diode
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=11 L=1 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ sink diode, 30 uA: 2.7 uA/um, gm/ID ~ 12, Vdsat ~ 0.15 V

* ---- pump: sources and current-steering switches (up high sources Icp into vctrl, dn high sinks it; never off, hold included)
XMNS nn vbn vss vss sky130_fd_pr__nfet_01v8 W=11 L=1 nf=1 m=10 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ dn sink 300 uA = 10 x MN1; L = 1 for output resistance; saturated at vctrl 0.4 V
XMPS np vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ up source 300 uA, 0.5 uA/um, gm/ID ~ 13: |Vgs| 1.21 V at ss (tables; 1.26 V at 1 uA/um), so at vctrl 1.25 V vbp sits at 0.50 V, above A2's nfet tail node (0.44 V), which 1 uA/um's 0.45 V was not; 10 um fingers as MPR; 2.9 pF of gate on vbp (4.9 fF/um)
XMSN1 vctrl dn nn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dn switch to vctrl: ~40 mV at 300 uA
XMSN2 vbuf dnb nn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ idle switch to vbuf, same size
XMSP1 vctrl upb np np sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ up switch to vctrl: 2x the nfet switch; own n-well tied to its source (no body effect at 0.4 V headroom)
XMSP2 vbuf up np np sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ idle switch to vbuf, same size

* ---- replica branch (1/10) and A2: nrep is driven to vctrl through vbp, so up = dn at that vctrl
XMPR npr vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1/10 of MPS
XMSPR nrep vss npr npr sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ switch held on, ~1/10 of MSP1
XMSNR nrep vdd nnr vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch held on, ~1/10 of MSN1 (the kit minimum)
XMNR nnr vbn vss vss sky130_fd_pr__nfet_01v8 W=11 L=1 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ 1/10 of MNS
XRZ nrep nz vss sky130_fd_pr__res_high_po W=0.69 L=41.35  $ Rz = 20 kohm: the replica loop's zero, 1/(2 pi Rz Cz) = 4 MHz, under its crossover (about 19 MHz by hand)
XCZ nz vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 m=2  $ Cz = 2.0 pF: 2 plates of 2.0 fF/um2 x 22.35^2 (the kit's plate is <= 30 um a side)
XCC vbp vdd sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2  $ Cc = 1.0 pF = 2.0 fF/um2 x 22.35^2 to vdd, beside MPS's gate: supply noise rides on gate and source alike
* A2: nfet pair with pfet mirror, and pfet pair with nfet mirror, outputs tied (rail-to-rail input)
XMA2N1 a2n nrep t2n vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nfet pair, 2.5 uA each, gm/ID ~ 15; works for vctrl above ~0.75 V
XMA2N2 vbp vctrl t2n vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2L1 a2n a2n vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ pfet mirror load, 1 uA/um
XMA2L2 vbp a2n vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMA2P1 a2p nrep t2p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet pair, 2.5 uA each; works for vctrl below ~0.9 V
XMA2P2 vbp vctrl t2p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2M1 a2p a2p vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nfet mirror load
XMA2M2 vbp a2p vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- A1: unity-gain rail-to-rail buffer, vctrl -> vbuf (same structure as A2, 20 uA tails)
XMA1N1 a1n vctrl t1n vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ nfet pair, 10 uA each, gm/ID ~ 15
XMA1N2 vbuf vbuf t1n vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA1L1 a1n a1n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ pfet mirror load, 1 uA/um
XMA1L2 vbuf a1n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA1P1 a1p vctrl t1p vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ pfet pair, 10 uA each
XMA1P2 vbuf vbuf t1p vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMA1M1 a1p a1p vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet mirror load, 2.5 uA/um
XMA1M2 vbuf a1p vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB vbuf vss sky130_fd_pr__cap_mim_m3_1 W=28.72 L=28.72 m=6  $ CB = 10.0 pF, 6 plates of 2.0 fF/um2 x 28.87^2: a lone pulse of the modulator (<= 0.8 ns, 290 fC at ff) moves vbuf <= 30 mV

* ---- hold: park driver A3 (hold only) drives vctrl to vmid; vbuf joins vctrl, so the steering moves no net charge
XMNHI holdb hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold inverter
XMPHI holdb hold vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNGO vbuf hold vctrl vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ joins vbuf to vctrl in hold (~100 ohm): a pfd pulse steers 300 uA between them, so vctrl sees only the mismatch
XMPGO vbuf holdb vctrl vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* A3: nfet-input five-transistor follower; with vctrl below its threshold all of the tail is sourced into vctrl
XMA3T t3d vnb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail 400 uA (40 x the bias diode; 316..358 uA with its drain at 0.13 V, ss..ff): charges C2 and feeds R1 at once, and covers the sink while A2 brings the up source back from 0 V
XMA3S t3 hold t3d vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail switch: A3 carries no current out of hold
XMA3U t3 hold vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ out of hold: the pair's sources at vdd, so no A3 node floats at DC
XMA31 a3d vmid t3 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ input pair, 2 uA/um at balance (gm/ID ~ 15): wide, so the tail keeps some drain voltage at vmid
XMA32 vctrl vctrl t3 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ output side, gate and drain on vctrl (the follower's feedback)
XMA3L1 a3d a3d vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ pfet mirror, 2.5 uA/um at balance: saturated up to vctrl = vmid at ss
XMA3L2 vctrl a3d vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA3H a3d hold vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ out of hold: mirror gates at vdd, the source on vctrl off

* ---- wire loads (0.1 fF/um, met1/met2)
Cw_vctrl vctrl vss 12f     $ 120 um: switches, A1, A2, A3, hold gate, to lf
Cw_vbuf vbuf vss 8f        $ 80 um
Cw_np np vss 4f            $ 40 um: MPS to its switches
Cw_nn nn vss 4f            $ 40 um
Cw_vbp vbp vss 8f          $ 80 um: A2 to MPS, MPR
Cw_vbn vbn vss 8f          $ 80 um: MN1 to MNS, MNR
Cw_nrep nrep vss 3f        $ 30 um
Cw_vref vref vss 5f        $ 50 um: divider taps to A0
Cw_vmid vmid vss 5f        $ 50 um: divider to A3
Cw_a3d a3d vss 3f          $ 30 um
Cw_t3 t3 vss 3f            $ 30 um
Cw_ib ib vss 10f           $ 100 um: from the bias block
Cw_vnb vnb vss 6f          $ 60 um: to A1, A2, A3 tails
Cw_up up vss 2f            $ 20 um inside the block (the pfd's wire is on its side)
Cw_upb upb vss 2f          $ 20 um
Cw_dn dn vss 2f            $ 20 um
Cw_dnb dnb vss 2f          $ 20 um
.ends cp
