* bias (behavioural stand-in, bench-only): ideal current sinks and a kit diode for vb_cml.
* Ports as the leaf: vdd vss en ib_cp ib_vco vb_cml ib_mon. Levels of the block-interface page,
* "Bias": ib_cp 20 uA, ib_vco 100 uA, ib_mon 20 uA sunk from the consumer's pin (each sink fades
* below 0.2 V like a mirror leaving saturation); vb_cml is the gate of a diode-connected nfet
* W = 10 L = 0.5 carrying 100 uA. en high enables (smooth step at vdd/2).
.subckt bias vdd vss en ib_cp ib_vco vb_cml ib_mon
Ben_s ens vss V = 0.5*(1 + tanh((v(en, vss) - {vdd}/2)/0.05))       $ 0..1 enable
Bcp ib_cp vss I = 20e-6*v(ens)*tanh(max(v(ib_cp, vss), 0)/0.1)     $ 20 uA sink, compliance 0.2 V
Bvco ib_vco vss I = 100e-6*v(ens)*tanh(max(v(ib_vco, vss), 0)/0.1) $ 100 uA sink
Bmon ib_mon vss I = 20e-6*v(ens)*tanh(max(v(ib_mon, vss), 0)/0.1)  $ 20 uA sink
Bvb vdd vb_cml I = 100e-6*v(ens)                                   $ 100 uA into the vb_cml diode
XMD vb_cml vb_cml vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ the interface's diode: 10 uA per um, L = 0.5
Rens ens vss 1G
.ends bias
