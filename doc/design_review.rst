Second review of the plan
=========================

Cases found by reading the plan and the specification in a second review. Each case below held
for the plan as written; the entry says what was changed, what was run, and what stays open.
Figures are schematic simulations unless said.

1. Ib's own timing is neither monitored nor trimmed
---------------------------------------------------

The monitor's XOR pair, XOR(I,Q) against XOR(I,Qb), holds no Ib, and each phase's duty is judged
only against its own complement. Ib 5° late against I with every duty at 50 % nulls every reading,
yet the serializer sees one quarter-period 5° long and the next 5° short. Q late with Qb early by the
same amount also nulls, since the pair reads only their mean. An I→Q measurement of the quadrature
error would pass it.

Rule now in the plan: the quadrature error is the worst of the four adjacent rising-edge spacings
(I→Q, Q→Ib, Ib→Qb, Qb→I) against 90°; the monitor and trim to come must observe and correct each
phase's own timing. Stated in the block interfaces ("Quadrature and duty") and in the quadrature
divider's header. Status: not built yet (monitor selections, per-phase delay trim and the qtrim
bench); listed as ``quad-four-edges``.

2. Nothing holds mc during the band search
------------------------------------------

The search counts pck as the oscillator divided by 4, but mc comes only from the counters, and the
modulator runs before the search. At integer word 25 (P = 6, S = 1) and 2.5 GHz, 144 reference
cycles give 864 counts, not 900: the search would settle about nine bands high, and a model that
supplies fvco/4 hides it.

Rule now in the plan: from before the first count until the search ends, the logic drives S = 0 and
a fixed P (the modulator held); with S = 0 the counters keep mc low for the whole division, so pck is
exactly the oscillator divided by 4; the loop model derives pck from the P and S actually driven.
The divider chain's bench (``python3 benches/divider.py all --corner C``, schematic) shows it:
in the S = 0 divisions mc never rose above 5 mV (tt), 6 mV (ss), 4 mV (ff), and no pck period
differed from 4 oscillator cycles. Status: the counters' part is built and shown; the logic and the
model are not built yet; listed as ``search-mc-hold``.

3. A small drift after lock trips vwin and restarts a healthy loop
-------------------------------------------------------------------

At tt a band spans two spacings over 0.9 V, 0.45 V a spacing. Rounding to the nearest band with a
quarter-spacing count error can leave the target 0.75 spacing from the band's centre, so the loop
locks near 0.85 − 0.34 = 0.51 V, 10 mV inside vwin's 0.5 V threshold. A drift of about 0.3 MHz from
temperature or supply then takes vtune out of the window; a lock rule that needs vtune in window
would park vctrl and search again, breaking the transmitter's clock while the loop was still locked.

Rule now in the plan: vwin chooses the band before lock only; after lock, loss of lock is declared on
phase error alone, and band and vctrl are left untouched while the phase holds; the logic bench gets
a drift case. Status: not built yet (logic); listed as ``lock-after-drift``.
