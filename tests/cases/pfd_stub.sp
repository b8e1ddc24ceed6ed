* pfd_stub: a stand-in for the pfd with known pulses, for tests/test_pfd_reset.py (not a design).
* Each second-cycle pulse starts 100 ps after ref's edge: up 0 -> vdd in 20 ps, high 180 ps, down in
* 20 ps (200 ps wide at vdd/2); dn high 130 ps (150 ps wide at vdd/2). Every cycle the same, so the
* aligned and the near instance print the same widths.
.subckt pfd vdd vss ref fb up upb dn dnb
Vu up vss pulse(0 {vdd} 2.1n 20p 20p 180p 10n)
Vub upb vss pulse({vdd} 0 2.1n 20p 20p 180p 10n)
Vd dn vss pulse(0 {vdd} 2.1n 20p 20p 130p 10n)
Vdb dnb vss pulse({vdd} 0 2.1n 20p 20p 130p 10n)
.ends pfd
