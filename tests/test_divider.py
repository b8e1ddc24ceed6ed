"""Short tests of the divider benches' measurements (benches/divider.py): known signals, an N+1
division, swapped bus bits, a factor of two, a late fb, the worst in both orders, garbled input; the
Johnson count (a wrong step, swapped bits, half rate, a glitch, an undecided bit) and the still-tank
operating point (a running pck, a missing or garbled value)."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from divider import (  # noqa: E402,F401
    test_cg_count_known_and_faults,
    test_crossings_sine_and_direction,
    test_divisions_catch_a_factor_of_two,
    test_divisions_catch_one_extra_cycle,
    test_divisions_catch_swapped_bus_bits,
    test_divisions_known_sequence,
    test_edge_delays,
    test_fb_alignment_and_delay,
    test_garbled_inputs_fail,
    test_input_load_known_c_and_sign,
    test_mc_and_s0_periods,
    test_schedule_and_pwl,
    test_still_tank_and_parse_print,
    test_worst_in_both_orders,
)
