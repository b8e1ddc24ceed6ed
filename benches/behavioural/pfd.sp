* pfd (behavioural stand-in, bench-only): tri-state PFD of two XSPICE flip-flops, AND reset with delay.
* Ports as the leaf: vdd vss ref fb up upb dn dnb. up is high from a ref rising edge until the next
* fb rising edge; dn from a fb rising edge until the next ref rising edge (block-interface page,
* "Loop sign"). Reset pulse 200 ps (the architecture's 150..300 ps), no dead zone.
.subckt pfd vdd vss ref fb up upb dn dnb
Ain [ref fb] [refd fbd] pfd_adc
Ahi one pfd_hi
Aup one refd null rst upd upbd pfd_ff                 $ D = 1, clocked by ref
Adn one fbd null rst dnd dnbd pfd_ff                  $ D = 1, clocked by fb
Arst [upd dnd] rst pfd_rst                            $ AND with the reset delay
Aout [upd upbd dnd dnbd] [up upb dn dnb] pfd_dac
Cref ref vss 5f                                       $ input load like two inverters
Cfb fb vss 5f
.model pfd_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=20e-12 fall_delay=20e-12)
.model pfd_hi d_pullup(load=1e-15)
.model pfd_ff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0 rise_delay=20e-12 fall_delay=20e-12)
.model pfd_rst d_and(rise_delay=200e-12 fall_delay=20e-12 input_load=1e-15)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
.ends pfd
