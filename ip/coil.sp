* coil: the oscillator's centre-tapped coil, a pi model of ideal L, R and C; outside every drawn cell, never in a layout.
* Ports: lp ln the coil's ends = tank nodes (0 V DC) | ct centre tap, tied to vss by the top level or bench | vss shunt-C ground.
.subckt coil lp ln ct vss
Lhp lp   np   1.2n    $ half coil lp..ct; with k = 0.5 the differential L is 3.6 nH: 1.13 pF of tank at 2.5 GHz, Rp 565 ohm
Rhp np   ct   2.827   $ Q = 10 at 2.5 GHz: w * Lh * (1 + k) / Q
Lhn ct   nn   1.2n    $ half coil ct..ln
Rhn nn   ln   2.827   $ same loss as the other half
Kc  Lhp  Lhn  0.5     $ coupling of the two turns of a two-turn octagon; dotted ends lp and ct, so the halves add in the differential mode
Cep lp   vss  80f     $ coil to substrate shield (~250 um coil, an estimate), lumped at the lp end
Cen ln   vss  80f     $ coil to substrate, lumped at the ln end
.ends coil
