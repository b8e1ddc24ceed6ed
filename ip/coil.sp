* coil: the oscillator's centre-tapped coil as a pi model of ideal L, R and C. By definition it stands
* outside every drawn cell; it is never part of a layout.
*
* Ports: lp, ln  the coil's ends (the oscillator's tank nodes, 0 V DC)
*        ct      centre tap, tied to vss by the top level or bench (sets the tank's DC at 0 V)
*        vss     ground of the shunt capacitances
*
* Figures (differential mode, 2.5 GHz):
*   L = 2 * Lh * (1 + k) = 2 * 1.2 nH * 1.5 = 3.6 nH between lp and ln.
*       Why 3.6 nH: the tank then needs 1.13 pF differential (2.25 pF a side) at 2.5 GHz, room for the
*       5-bit bank, the varactor, the devices and a fixed MOS capacitor, and the coil's parallel
*       resistance Rp = Q * w * L = 10 * 15.7e9 * 3.6e-9 = 565 ohm keeps the differential peak
*       (2/pi) * Itail * Rp above 1 V in the lowest band with a 3.8 mA tail, where Rp ~ f^2 is
*       smallest (3.0 nH left band 0 at 0.87 V).
*   Q = 10: each half carries R = w * Lh * (1 + k) / Q = 15.7e9 * 1.8e-9 / 10 = 2.83 ohm, so the
*       differential Q is w*L/(2R) = 10 at 2.5 GHz (it scales with f, as a series R-L does).
*   k = 0.5: coupling of the two turns of a two-turn, centre-tapped octagonal coil; the common mode
*       sees Lh * (1 - k) / 2 = 0.3 nH from the tap.
*   C = 80 fF at each end: the coil's capacitance to the substrate shield (about 250 um across on the
*       top metals, its plate capacitance lumped half at each end). An estimate, not extracted.
.subckt coil lp ln ct vss
Lhp lp   np   1.2n    $ half coil lp..ct; with k = 0.5 the differential L is 3.6 nH
Rhp np   ct   2.827   $ Q = 10 at 2.5 GHz: w * Lh * (1 + k) / Q
Lhn ct   nn   1.2n    $ half coil ct..ln
Rhn nn   ln   2.827   $ same loss as the other half
Kc  Lhp  Lhn  0.5     $ coupling of the two turns; dotted ends lp and ct, so the halves add in the differential mode
Cep lp   vss  80f     $ coil to substrate, lumped at the lp end
Cen ln   vss  80f     $ coil to substrate, lumped at the ln end
.ends coil
