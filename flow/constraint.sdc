# hush-lane logic (hl_top: hl_logic, mash, hl_psmux) for the kit's stock OpenROAD flow, sky130hd.
# Clock rates are the architecture's speed margins at ss ("Budgets", speed margins row), which hold
# at least 10 % over the worst case; the flow times them at its slow and fast corners.
# Names here are ports and clocks only, so they survive synthesis' flattening.

current_design hl_top

# ---- clocks ----
# The reference, 100 MHz.
create_clock -name clk_ref -period 10.0 [get_ports clk_ref_i]
# The modulator's clock: div through a kit buffer, fvco / N, up to 122 MHz; budget 140 MHz.
create_clock -name mash_clk -period 7.143 [get_ports mash_clk_i]
# fb: div retimed on pck, the same rate as the modulator's clock; clocks the lock detector's Gray count.
create_clock -name fb -period 7.143 [get_ports fb_i]
# cg1: pck / 4 from the counters' Johnson count (pck up to 725 MHz at ss, so up to 181 MHz);
# budget 200 MHz. Clocks the band search's Gray counts of cg1's edges (hl_cgcount).
create_clock -name cg1 -period 5.0 [get_ports cg1_i]

# 5 % derate, early and late, on cell and net delays, data and clock paths.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- ports ----
# Inputs come from kit buffers or CMOS comparators of the IP; outputs drive a kit buffer or a
# few gates through up to 100 um of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# The register port and the reset's release come in step with the reference (a host on the
# same clock): 2 ns of the 10 ns outside. hl_logic has no reset-release synchroniser of its own.
set ref_inputs [get_ports {reg_we_i reg_addr_i[*] reg_wdata_i[*] rst_ni}]
set_input_delay -max 2.0 -clock clk_ref $ref_inputs
set_input_delay -min 0.0 -clock clk_ref $ref_inputs

# Codes, controls and flags to the analog blocks and the host: 2 ns of the 10 ns outside.
set ref_outputs [get_ports {reg_rdata_o[*] en_o fast_o hold_o band_o[*] icp_o[*] dly_* dty_*
                            mon_sel_o[*] mon_chop_o mon_rot_o mon_clk_o lock_o cal_done_o cal_fail_o}]
set_output_delay -max 2.0 -clock clk_ref $ref_outputs
set_output_delay -min 0.0 -clock clk_ref $ref_outputs

# P and S to the pulse-swallow counters (ip/counters.sp): sampled at the pck rising edge that launches
# div's next rising edge, so they must settle one division after the modulator's clock edge, less
# what lies outside: the modulator's clock lags div by the IP's kit buffer (buf_2, 0.23 ns on the
# slow view into 10 fF, OpenSTA), the sampling pck edge leads div by the counters' TSPC flop (about
# three of the kit's 65 ps FO4 at ss), and P and S pass a buf_2 and 50 um of wire (about 0.25 ns)
# into a TSPC input (set-up about 0.1 ns): 1.0 ns in all, estimated, not simulated.
set_output_delay -max 1.0 -clock mash_clk [get_ports {p_o[*] s_o[*]}]
set_output_delay -min 0.0 -clock mash_clk [get_ports {p_o[*] s_o[*]}]

# Asynchronous inputs, each into a two-flop synchroniser (hl_sync): vwin's lo and hi and the
# monitor's decision (clk_ref as a reference only, bounded below), and cg0_i, the Johnson
# count's other bit, sampled with cg1.
set async_inputs [get_ports {lo_i hi_i dec_i}]
set_input_delay 0.0 -clock clk_ref $async_inputs
set_input_delay 0.0 -clock cg1 [get_ports cg0_i]

# ---- crossings: each is bounded by a maximum delay that ignores clock latency, and has no
# hold check (the two flops of hl_sync take a word whenever it arrives) ----

# lo, hi, dec: single bits, each through two flops; one reference period bounds them.
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# cg1 -> clk_ref: the search's Gray counts kr and kf (cg1's rising and falling edges) are sampled
# at one instant with cg[1:0] (hl_cgcount). The count takes the word that last moved at least two
# pck periods earlier (2.76 ns at 725 MHz), so each word must reach the synchroniser within 2 ns
# of its clock edge, and the two bits of cg, which move one pck period apart (1.38 ns), within
# 1 ns of the pins, for the sampled count to stay within +-1 pck count.
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks cg1] -to [get_clocks clk_ref]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {cg1_i cg0_i}] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks cg1] -to [get_clocks clk_ref]

# fb -> clk_ref: the lock detector's Gray count of fb edges is sampled on the reference's falling
# edges, 5 ns from the fb edges, which the modulator moves by at most +-0.8 ns in lock
# (hl_fbcount); within 2 ns of its clock edge the word is still at every sampling instant.
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]

# clk_ref -> mash_clk: the integer and fractional words (registers, static while the modulator
# runs unless rewritten; the integer word's two values, 24 and 25, differ in one bit), the search
# flag into the P/S mux (it moves only while the modulator is held in reset), and the modulator's
# asynchronous reset, whose release its own two flops take in step with its clock (mash.sv).
# A fraction rewritten while the modulator runs may be taken torn for one modulator clock: one
# wrong addition to the accumulator, a phase step that the loop removes. One reference period
# bounds them.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks mash_clk]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks mash_clk]

# clk_ref -> fb, cg1: rst_ni's release at the Gray counters of fb and cg1, which are still when
# it is released (the oscillator starts after the bias is enabled, after reset).
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks {fb cg1}]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks {fb cg1}]
