* vwin (behavioural stand-in, bench-only): window comparator on vtune, thresholds 0.5 V and 1.2 V.
* Ports as the leaf: vdd vss vtune ib lo hi. lo is vdd while vtune < 0.5 V, hi while vtune > 1.2 V.
.subckt vwin vdd vss vtune ib lo hi
Blo lo vss V = {vdd}*0.5*(1 + tanh((0.5 - v(vtune, vss))/0.01))
Bhi hi vss V = {vdd}*0.5*(1 + tanh((v(vtune, vss) - 1.2)/0.01))
Cin vtune vss 5f                    $ comparator input gate
Cib ib vss 2f                       $ vb_cml is a gate net
.ends vwin
