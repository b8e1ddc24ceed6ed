bias bench: start-up, currents, enable, power and the sinks' compliance
* Feeds the bias block's own figures (no locked row): each current in uA, its start-up time, the
* enable-off leakage, the block's supply power, and the sinks' change from 1.0 V to 0.5 V at the pin.
* Three copies of the block, all nodes from 0 V (uic):
*   X1  supply ramp 0 -> vdd in 1 us, en tied to the supply (en rises with it)
*   X2  supply ramp 0 -> vdd in 10 ns, en tied to the supply
*   X3  supply ramp 0 -> vdd in 10 ns, en low until 2 us, then rising (50 ohm, 100 ps edge)
* Loads as the consumers': a diode-connected pfet_01v8 at each sink (cp and mon: W 10 L 0.5;
* vco: W 50 L 0.5), and on vb_cml the gate of an nfet tail W 10 L 0.5 whose drain sits at 1.0 V
* (its current is the mirrored vb_cml current, 100 uA at tt). The 0 V sources vm* read each current.
* A fourth copy X4, on a steady supply with en high, has its three sink pins on sources for the
* compliance sweep (dc, pins 0.3..1.2 V).
* Corner: the kit's models, vdd and temp come from the run (typical defaults below for a hand run).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ip/bias.sp

* ---- X1: 1 us supply ramp, en with the supply ----
V1 vdd1 0 pwl(0 0 1u {vdd})
X1 vdd1 0 vdd1 cp1 vco1 vb1 mon1 bias
XL1C lc1 lc1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1V lv1 lv1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1M lm1 lm1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vm1c lc1 cp1 0
vm1v lv1 vco1 0
vm1m lm1 mon1 0
XL1T lt1 vb1 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vt1 lt1 0 1.0

* ---- X2: 10 ns supply ramp, en with the supply ----
V2 vdd2 0 pwl(0 0 10n {vdd})
X2 vdd2 0 vdd2 cp2 vco2 vb2 mon2 bias
XL2C lc2 lc2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL2V lv2 lv2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL2M lm2 lm2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vm2c lc2 cp2 0
vm2v lv2 vco2 0
vm2m lm2 mon2 0
XL2T lt2 vb2 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vt2 lt2 0 1.0
* the block's own supply current, apart from its loads
vs2 vdd2 vdd2b 0
X2P vdd2b 0 vdd2b cp2p vco2p vb2p mon2p bias
XL2PC lc2p lc2p vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL2PV lv2p lv2p vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL2PM lm2p lm2p vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vm2pc lc2p cp2p 0
vm2pv lv2p vco2p 0
vm2pm lm2p mon2p 0

* ---- X3: 10 ns supply ramp, en rising at 2 us ----
V3 vdd3 0 pwl(0 0 10n {vdd})
Ven3 en3s 0 pwl(0 0 2u 0 2.0001u {vdd})
Ren3 en3s en3 50
X3 vdd3 0 en3 cp3 vco3 vb3 mon3 bias
XL3C lc3 lc3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL3V lv3 lv3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL3M lm3 lm3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vm3c lc3 cp3 0
vm3v lv3 vco3 0
vm3m lm3 mon3 0
XL3T lt3 vb3 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vt3 lt3 0 1.0
vs3 vdd3 vdd3b 0
X3P vdd3b 0 en3 cp3p vco3p vb3p mon3p bias
vm3pc vdd3 cp3p 0
vm3pv vdd3 vco3p 0
vm3pm vdd3 mon3p 0

* ---- X4: compliance of the sinks (pins on sources) ----
V4 vdd4 0 {vdd}
X4 vdd4 0 vdd4 cp4 vco4 vb4 mon4 bias
vp4c cp4 0 1.0
vp4v vco4 0 1.0
vp4m mon4 0 1.0

.control
tran 2n 5u uic
* start-up: time at which each copy's ib_vco first reaches 50 uA (half its typical value)
meas tran t1 when i(vm1v)=50u cross=1
meas tran t2 when i(vm2v)=50u cross=1
meas tran t3 when i(vm3v)=50u cross=1
let t_up_ramp1u_us = t1*1e6
let t_up_ramp10n_us = t2*1e6
let t_up_en_us = (t3-2e-6)*1e6
print t_up_ramp1u_us t_up_ramp10n_us t_up_en_us
* settled currents, 4.5..5 us
meas tran c1 avg i(vm1c) from=4.5u to=5u
meas tran v1 avg i(vm1v) from=4.5u to=5u
meas tran m1 avg i(vm1m) from=4.5u to=5u
meas tran b1 avg i(vt1) from=4.5u to=5u
meas tran c2 avg i(vm2c) from=4.5u to=5u
meas tran v2 avg i(vm2v) from=4.5u to=5u
meas tran m2 avg i(vm2m) from=4.5u to=5u
meas tran b2 avg i(vt2) from=4.5u to=5u
meas tran c3 avg i(vm3c) from=4.5u to=5u
meas tran v3 avg i(vm3v) from=4.5u to=5u
meas tran m3 avg i(vm3m) from=4.5u to=5u
meas tran b3 avg i(vt3) from=4.5u to=5u
let ib_cp_ua = c2*1e6
let ib_vco_ua = v2*1e6
let ib_mon_ua = m2*1e6
let vb_cml_tail_ua = -b2*1e6
print ib_cp_ua ib_vco_ua ib_mon_ua vb_cml_tail_ua
* the three start-up cases must end at the same currents: worst relative difference of any current
let dall = vector(8)
let dall[0] = abs(c1-c2)/c2
let dall[1] = abs(v1-v2)/v2
let dall[2] = abs(m1-m2)/m2
let dall[3] = abs(b1-b2)/b2
let dall[4] = abs(c3-c2)/c2
let dall[5] = abs(v3-v2)/v2
let dall[6] = abs(m3-m2)/m2
let dall[7] = abs(b3-b2)/b2
let start_diff_pct = 100*vecmax(dall)
print start_diff_pct
* en low (X3 at 1.5..1.9 us): every current off, the block's own supply current too
meas tran c3off max i(vm3c) from=1.5u to=1.9u
meas tran v3off max i(vm3v) from=1.5u to=1.9u
meas tran m3off max i(vm3m) from=1.5u to=1.9u
meas tran b3off min i(vt3) from=1.5u to=1.9u
meas tran s3off max i(vs3) from=1.5u to=1.9u
let off_leak_na = 1e9*max(max(max(c3off, v3off), max(m3off, -b3off)), s3off)
print off_leak_na
* power of the block alone (its own supply, sinks fed from elsewhere) and with the sunk currents
meas tran s2 avg i(vs2) from=4.5u to=5u
meas tran vdd_run avg v(vdd2) from=4.5u to=5u
let power_uw = s2*vdd_run*1e6
let power_with_sinks_uw = (s2 + c2 + v2 + m2)*vdd_run*1e6
print power_uw power_with_sinks_uw
* compliance: each sink from 1.0 V down to 0.5 V at its pin (change in %)
dc vp4c 0.3 1.2 0.01
meas dc a05 find i(vp4c) at=0.5
meas dc a10 find i(vp4c) at=1.0
let cp_compliance_pct = 100*(a05-a10)/a10
print cp_compliance_pct
alter vp4c 1.0
dc vp4v 0.3 1.2 0.01
meas dc b05 find i(vp4v) at=0.5
meas dc b10 find i(vp4v) at=1.0
let vco_compliance_pct = 100*(b05-b10)/b10
print vco_compliance_pct
.endc
.end
