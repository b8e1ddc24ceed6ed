* cp: current-steering charge pump; the idle branch is held at vctrl by a unity-gain buffer, and a
* replica loop with a rail-to-rail amplifier makes the up current equal the down current at vctrl.
* Ports: vdd vss up upb dn dnb ib hold icp1 icp0 vctrl
*   up/upb, dn/dnb  1.8 V logic from pfd (complements cross together). up high sources Icp into
*                   vctrl; dn high sinks Icp from vctrl. (The top level crosses pfd up -> cp dn.)
*   ib              20 uA sunk by the bias's nfet mirror from this pin (diode-connected pfet here).
*   hold            active high: the pump's current is switched off and the buffer, fed from vmid
*                   (0.472 x vdd, 0.85 V at 1.8 V), drives vctrl through a pass gate.
*   icp1 icp0       static bandwidth trim: Icp = 0.75 / 0.875 / 1.0 / 1.125 x 300 uA for codes
*                   00 / 01 / 10 / 11 (code 10 is the nominal 300 uA).
*   vctrl           to the loop filter (ip/lf.sp), window 0.4..1.3 V.
* Icp: a tap of a res_high_po divider of vdd (vref = 40/144 vdd = 0.50 V at code 10) is forced across
*   R0 (res_high_po, the same type and width as the filter's R1) by the amplifier A0 and nfet MN0:
*   I0 = vref / R0 = 30 uA, mirrored x10 to the pump. Icp x R1 = 10 x (40/144) x vdd x R1/R0 moves
*   with vdd only (+-5 %) and the resistors' matching; the reference is a fraction of vdd, not a
*   supply-independent voltage. The trim selects the divider tap, so the pump's devices and their
*   drain voltages do not change with the code.
* Match: the dn sink (MNS) copies I0; the up source (MPS) takes its gate vbp from amplifier A2, which
*   compares a 1/10 replica branch (MPR, switches held on, MNR) with vctrl and moves vbp until the
*   replica node nrep sits at vctrl: then up and dn currents are equal at that vctrl (the rail-to-rail
*   amplifier of the charge pump in "A 0.13 um CMOS Delta-Sigma fractional-N frequency synthesizer
*   for WLAN transceivers", Section 2.3). A series R-C (Rz, Cz) on nrep and the gate capacitance of
*   MPS with Cc on vbp keep that loop stable.
* Buffer A1 (rail-to-rail, unity gain) holds vbuf, the idle branch, at vctrl, so the switched sources
*   see the same drain voltage on and off (no charge sharing at the switch-over).
* A0, A1, A2 and every mirror are biased from ib. Devices: pfet_01v8 / nfet_01v8; gm/ID and current
*   densities from a scratch sweep of the kit at tt (W = 5 um, |VDS| = 0.3 V): nfet L = 1: gm/ID 12
*   at 2.8 uA/um; pfet L = 1: gm/ID 10 at 1.1 uA/um, L = 0.5: gm/ID 12 at 1.2 uA/um.
* Measured (schematic, benches/cp_match.sp and benches/cp_hold.sp run by hand at tt / ss / ff):
*   Icp at 0.85 V 290.5 / 230.4 / 363.5 uA; Icp x R1 4.02 / 3.78 / 4.24 V (-5.8 / +5.5 % from tt);
*   worst up/dn mismatch over 0.4..1.3 V 0.32 / 0.87 / 0.15 %; trim 0.756 / 0.878 / 1.118 x at tt;
*   hold: vctrl 0.842 / 0.796 / 0.888 V at 10 us from 0.40 V (within 20 mV of vmid after 7.1 / 7.9 /
*   6.2 us, slewed by A1's 20 uA into C1); ib pin 0.63 / 0.66 / 0.64 V.
.subckt cp vdd vss up upb dn dnb ib hold icp1 icp0 vctrl

* ---- bias from ib (20 uA)
XMPB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ diode at the ib pin: 1 uA/um, gm/ID ~ 11; the pin sits at 0.63 V at tt (|Vgs| 1.17 V)
XMPT0 t0 ib vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ A0 tail 5 uA (1/4 of ib)
XMPT1 t1p ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ A1 pfet-pair tail 20 uA (1:1): slews the filter in hold
XMPT2 t2p ib vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ A2 pfet-pair tail 5 uA
XMPN vnb ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 uA into the nfet bias diode
XMNBD vnb vnb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet bias diode, 2.5 uA/um: gm/ID ~ 12
XMNT1 t1n vnb vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ A1 nfet-pair tail 20 uA (2x)
XMNT2 t2n vnb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ A2 nfet-pair tail 5 uA (1/2)

* ---- reference divider of vdd (res_high_po, unit 1 kohm: 144 units, 12.5 uA at 1.8 V)
XRD0 vss tp0 vss sky130_fd_pr__res_high_po W=0.69 L=62.58  $ 30 units: tap 0 = 30/144 vdd (0.75 x)
XRD1 tp0 tp1 vss sky130_fd_pr__res_high_po W=0.69 L=9.50  $ 5 units: tap 1 = 35/144 (0.875 x)
XRD2 tp1 tp2 vss sky130_fd_pr__res_high_po W=0.69 L=9.50  $ tap 2 = 40/144 (1.0 x, nominal 0.50 V)
XRD3 tp2 tp3 vss sky130_fd_pr__res_high_po W=0.69 L=9.50  $ tap 3 = 45/144 (1.125 x)
XRD4 tp3 vmid vss sky130_fd_pr__res_high_po W=0.69 L=47.72  $ vmid = 68/144 vdd = 0.85 V at 1.8 V
XRD5 vmid vdd vss sky130_fd_pr__res_high_po W=0.69 L=160.24  $ 76 units to vdd

* ---- icp[1:0] decode: two levels of pass gates pick the tap (no current flows through them)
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
XR0 vr vss vss sky130_fd_pr__res_high_po W=0.69 L=34.27  $ R0 = 16.67 kohm: I0 = 0.50 V / R0 = 30 uA; R1's type and width
XMNH0 vg0 hold vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hold: pulls MN0's gate low, I0 = 0: the sinks are off
XMP0 vp0 vp0 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ I0 diode, 1 uA/um
XMP1 vbn vp0 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ copies I0 into the nfet diode
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=11 L=1 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ sink diode, 30 uA: 2.7 uA/um, gm/ID ~ 12, Vdsat ~ 0.15 V

* ---- pump: sources and current-steering switches
XMNS nn vbn vss vss sky130_fd_pr__nfet_01v8 W=11 L=1 nf=1 m=10 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ dn sink 300 uA = 10 x MN1; L = 1 for output resistance; saturated at vctrl 0.4 V
XMPS np vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ up source 300 uA, 1 uA/um; 10 um fingers as MPR; gate from A2; its 2.5 pF of gate holds vbp
XMSN1 vctrl dn nn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dn switch to vctrl: ~40 mV at 300 uA
XMSN2 vbuf dnb nn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ idle switch to vbuf, same size
XMSP1 vctrl upb np np sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ up switch to vctrl: 2x the nfet switch; own n-well tied to its source (no body effect at 0.4 V headroom)
XMSP2 vbuf up np np sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ idle switch to vbuf, same size

* ---- replica branch (1/10) and A2: nrep is driven to vctrl through vbp
XMPR npr vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1/10 of MPS
XMSPR nrep vss npr npr sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ switch held on, ~1/10 of MSP1
XMSNR nrep vdd nnr vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch held on, ~1/10 of MSN1 (the kit minimum)
XMNR nnr vbn vss vss sky130_fd_pr__nfet_01v8 W=11 L=1 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ 1/10 of MNS
XRZ nrep nz vss sky130_fd_pr__res_high_po W=0.69 L=41.35  $ Rz: zero of the replica loop at 1/(2 pi Rz Cz) = 4 MHz
XCZ nz vss sky130_fd_pr__cap_mim_m3_1 W=311.6 L=311.6  $ Cz = 2 pF
XMPHB vbp holdb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ hold: pulls vbp to vdd, the up source off (outdrives A2's 5 uA)
XCC vbp vdd sky130_fd_pr__cap_mim_m3_1 W=220.3 L=220.3  $ Cc = 1 pF to vdd, beside MPS's own gate capacitance (supply noise rides on gate and source alike)
* A2: nfet pair with pfet mirror, and pfet pair with nfet mirror, outputs tied (rail-to-rail input)
XMA2N1 a2n nrep t2n vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nfet pair, 2.5 uA each, gm/ID ~ 15; works for vctrl above ~0.75 V
XMA2N2 vbp vctrl t2n vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2L1 a2n a2n vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ pfet mirror load, 1 uA/um
XMA2L2 vbp a2n vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMA2P1 a2p nrep t2p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet pair, 2.5 uA each; works for vctrl below ~0.9 V
XMA2P2 vbp vctrl t2p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2M1 a2p a2p vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nfet mirror load
XMA2M2 vbp a2p vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- A1: unity-gain rail-to-rail buffer, bin -> vbuf (same structure as A2, 20 uA tails)
XMA1N1 a1n bin t1n vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ nfet pair, 10 uA each, gm/ID ~ 15
XMA1N2 vbuf vbuf t1n vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA1L1 a1n a1n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ pfet mirror load, 1 uA/um
XMA1L2 vbuf a1n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA1P1 a1p bin t1p vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ pfet pair, 10 uA each
XMA1P2 vbuf vbuf t1p vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMA1M1 a1p a1p vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet mirror load, 2.5 uA/um
XMA1M2 vbuf a1p vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB vbuf vss sky130_fd_pr__cap_mim_m3_1 W=311.6 L=311.6  $ holds vbuf while a lone up or dn pulse steers one source away: 300 uA x 200 ps = 30 mV

* ---- hold: A1's input from vctrl (normal) or vmid (hold); in hold vbuf drives vctrl
XMNHI holdb hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold inverter
XMPHI holdb hold vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNGA vctrl holdb bin vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pass gate vctrl -> bin (no DC current)
XMPGA vctrl hold bin vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNGB vmid hold bin vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pass gate vmid -> bin
XMPGB vmid holdb bin vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNGO vbuf hold vctrl vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pass gate vbuf -> vctrl in hold: 20 uA at a few mV
XMPGO vbuf holdb vctrl vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- wire loads (0.1 fF/um, met1/met2)
Cw_vctrl vctrl vss 10f     $ 100 um: switches, replica amplifier, hold gate, to lf
Cw_vbuf vbuf vss 8f        $ 80 um
Cw_np np vss 4f            $ 40 um: MPS to its switches
Cw_nn nn vss 4f            $ 40 um
Cw_vbp vbp vss 8f          $ 80 um: A2 to MPS, MPR
Cw_vbn vbn vss 8f          $ 80 um: MN1 to MNS, MNR
Cw_nrep nrep vss 3f        $ 30 um
Cw_vref vref vss 5f        $ 50 um: divider taps to A0
Cw_vmid vmid vss 3f        $ 30 um
Cw_bin bin vss 3f          $ 30 um
Cw_ib ib vss 10f           $ 100 um: from the bias block
Cw_vnb vnb vss 5f          $ 50 um
Cw_up up vss 2f            $ 20 um inside the block (the pfd's wire is on its side)
Cw_upb upb vss 2f          $ 20 um
Cw_dn dn vss 2f            $ 20 um
Cw_dnb dnb vss 2f          $ 20 um
.ends cp
