# Design failures

Each entry: what happened, why, what changed. Figures are schematic simulations unless said.
