"""hush-lane's loop model, edge by edge, with every parameter measured at a corner.

  params.py   Params: the figures the model takes from the block benches (benches/model.py)
  linear.py   LinearLoop: bandwidth and peaking of the linearised loop at each band and lock voltage
  loop.py     EdgeLoop and phase_step: charge per reference edge, exact filter steps, oscillator phase,
              divider edges from the P and S driven; agree_pct for the loop bench's comparison
  plant.py    Plant: the analog loop as the logic sees it (cocotb bench)
  mash.py     the MASH 1-1-1's bit-exact reference (rtl/mash.sv)
  noise.py    phase noise by source and jitter
"""
