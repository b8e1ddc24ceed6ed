* cp (behavioural stand-in, bench-only): switched B-source currents into vctrl.
* Ports as the leaf: vdd vss up upb dn dnb ib hold icp1 icp0 vctrl. up high sources Icp into vctrl,
* dn high sinks Icp (block-interface page, "Loop sign"). Icp = 100 uA x (code + 1): 300 uA at code
* 2 (icp1 = 1, icp0 = 0). Both currents fade within 0.15 V of a rail (compliance). hold high parks
* vctrl at 0.85 V through 1 kohm and stops both currents (the leaf keeps them running with its idle
* branch joined to vctrl, so their net is nil there too). ib: the 20 uA bias pin, a resistor from
* vdd standing for the pump's diode-connected pfet.
.subckt cp vdd vss up upb dn dnb ib hold icp1 icp0 vctrl
Bsw_up sup vss V = 0.5*(1 + tanh((v(up, vss) - {vdd}/2)/0.05))
Bsw_dn sdn vss V = 0.5*(1 + tanh((v(dn, vss) - {vdd}/2)/0.05))
Bsw_h sh vss V = 0.5*(1 + tanh((v(hold, vss) - {vdd}/2)/0.05))
Bcode icp vss V = 100e-6*(1 + 2*(v(icp1, vss) > {vdd}/2) + (v(icp0, vss) > {vdd}/2))
Bup vss vctrl I = v(icp)*v(sup)*(1 - v(sh))*tanh(max(v(vdd, vctrl), 0)/0.15)   $ source Icp
Bdn vctrl vss I = v(icp)*v(sdn)*(1 - v(sh))*tanh(max(v(vctrl, vss), 0)/0.15)   $ sink Icp
Bhold vss vctrl I = v(sh)*(0.85 - v(vctrl, vss))/1e3                            $ hold: park at vmid
Rib vdd ib 45k                                            $ 20 uA at 0.9 V below vdd, like a pfet diode
Rsup sup vss 1G
Rsdn sdn vss 1G
Rsh sh vss 1G
Ricp icp vss 1G
Cin_up up vss 3f
Cin_dn dn vss 3f
Cin_upb upb vss 3f
Cin_dnb dnb vss 3f
.ends cp
