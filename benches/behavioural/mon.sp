* mon (behavioural stand-in, bench-only): input loads only, dec held low.
* Ports as the leaf: vdd vss i ib q qb sel2 sel1 sel0 chop rot clk ibias dec. The trim loop is not run in
* the loop bench, so the monitor only loads the phases and draws its bias.
.subckt mon vdd vss i ib q qb sel2 sel1 sel0 chop rot clk ibias dec
Ci i vss 5f                               $ XOR and RC-average inputs
Cib ib vss 5f
Cq q vss 5f
Cqb qb vss 5f
Cs2 sel2 vss 2f
Cs1 sel1 vss 2f
Cs0 sel0 vss 2f
Cch chop vss 2f
Crot rot vss 2f
Cck clk vss 2f
Rbias vdd ibias 45k                       $ 20 uA at 0.9 V below vdd, like a pfet diode
Rdec dec vss 10k                          $ decision low
.ends mon
