* counters (behavioural stand-in, bench-only): pulse-swallow P and S counters of XSPICE gates.
* Ports as the leaf: vdd vss pck p2 p1 p0 s1 s0 mc div cg1 cg0.
* A division is P cycles of pck: the first by 4, then S with mc high (the prescaler divides by 5),
* then the rest by 4: 4P + S oscillator cycles. P and S are sampled at the pck rising edge that
* starts the division (the div rising edge) and set that division. The swallow starts one pck cycle
* after that edge, as in the transistor counters (their loop run: segments 4, 5 x S, 4 ...), so that
* fb, div retimed on the next pck edge, follows the division's end by four oscillator cycles whatever S.
* State, all clocked by pck: pc (cycles left after this one), sc (swallow cycles left, this one
* included), mc, div. Equations:
*   load  = (pc == 0)
*   pc'   = load ? P - 1 : pc - 1
*   sc'   = load ? S : (sc == 0 ? 0 : sc - 1)        (sc - 1 saturating: bit1 = sc1 & sc0, bit0 = sc1 & !sc0)
*   mc'   = (sc != 0)                               (from the present count: one pck cycle after the load)
*   div'  = load                                     (div high for the first pck cycle of a division)
*   cg0'  = not cg1, cg1' = cg0                      (Johnson count of pck: cg[1:0] 00 -> 01 -> 11 -> 10 -> 00)
* (One co-simulated model per deck: the modulator holds d_cosim, so this stand-in is gates.)
.subckt counters vdd vss pck p2 p1 p0 s1 s0 mc div cg1 cg0
Ain [pck p2 p1 p0 s1 s0] [ck pp2 pp1 pp0 ps1 ps0] cnt_adc
* present state
Afpc0 npc0 ck null null pc0 pc0b cnt_ff
Afpc1 npc1 ck null null pc1 pc1b cnt_ff
Afpc2 npc2 ck null null pc2 pc2b cnt_ff
Afsc0 nsc0 ck null null sc0 sc0b cnt_ff
Afsc1 nsc1 ck null null sc1 sc1b cnt_ff
Afmc nmc ck null null mcq mcqb cnt_ff
Afdv load ck null null dvq dvqb cnt_ff
Afj0 j1b ck null null j0 j0b cnt_ff
Afj1 j0 ck null null j1 j1b cnt_ff
* load = (pc == 0)
Aload [pc2 pc1 pc0] load cnt_nor
Ainl load loadb cnt_inv
* pc - 1: bit0 = !pc0, bit1 = pc1 ^ !pc0, bit2 = pc2 ^ (!pc1 & !pc0)
Ad1 [pc1 pc0b] dm1 cnt_xor
Ab1 [pc1b pc0b] bm1 cnt_and
Ad2 [pc2 bm1] dm2 cnt_xor
* P - 1: bit0 = !P0, bit1 = P1 ^ !P0, bit2 = P2 ^ (!P1 & !P0)
Aip0 pp0 pp0b cnt_inv
Aip1 pp1 pp1b cnt_inv
Aq1 [pp1 pp0b] pm1 cnt_xor
Abq [pp1b pp0b] bq1 cnt_and
Aq2 [pp2 bq1] pm2 cnt_xor
* pc' = load ? P - 1 : pc - 1
Am0a [load pp0b] m0a cnt_and
Am0b [loadb pc0b] m0b cnt_and
Am0 [m0a m0b] npc0 cnt_or
Am1a [load pm1] m1a cnt_and
Am1b [loadb dm1] m1b cnt_and
Am1 [m1a m1b] npc1 cnt_or
Am2a [load pm2] m2a cnt_and
Am2b [loadb dm2] m2b cnt_and
Am2 [m2a m2b] npc2 cnt_or
* sc' = load ? S : sat(sc - 1)
Asd1 [sc1 sc0] sd1 cnt_and
Asd0 [sc1 sc0b] sd0 cnt_and
As0a [load ps0] s0a cnt_and
As0b [loadb sd0] s0b cnt_and
As0 [s0a s0b] nsc0 cnt_or
As1a [load ps1] s1a cnt_and
As1b [loadb sd1] s1b cnt_and
As1 [s1a s1b] nsc1 cnt_or
* mc' = (sc != 0)
Amc [sc1 sc0] nmc cnt_or
Aout [mcq dvq j1 j0] [mc div cg1 cg0] cnt_dac
Cin_pck pck vss 4f                        $ loads like TSPC inputs
Cin_p2 p2 vss 2f
Cin_p1 p1 vss 2f
Cin_p0 p0 vss 2f
Cin_s1 s1 vss 2f
Cin_s0 s0 vss 2f
Cw_cg1 cg1 vss 1f                         $ as the leaf's wire inside the block
Cw_cg0 cg0 vss 1f
.model cnt_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=10e-12 fall_delay=10e-12)
.model cnt_ff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0 rise_delay=30e-12 fall_delay=30e-12)
.model cnt_and d_and(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model cnt_or d_or(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model cnt_nor d_nor(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model cnt_xor d_xor(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model cnt_inv d_inverter(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model cnt_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
.ends counters
