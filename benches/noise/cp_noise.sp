* cp_noise: the charge pump's output current noise at lock. Filled in and run by model/noise.py.
* The pump (ip/cp.sp) fed by the bias block as it sits (ib_cp), icp code 10 (300 uA), hold low;
* vctrl held at the lock voltage {vlock:.4f} V by Vctl, whose current is the pump's output; the
* ideal CCVS Ho makes it a voltage for .noise. Two static states of the switches:
*   on:  up and dn both high (both sources into vctrl, as in the reset pulse and the MASH's pulses)
*   off: both low (both sources into the buffer's idle branch, the rest of each reference cycle)
* Frequencies {fmin:g}..{fmax:g} Hz. The default sparse solver (KLU breaks .noise).
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ven en 0 {{vdd}}
Xbias vdd vss en ib_cp ib_vco vb_cml ib_mon bias
Vibvco vdd ib_vco 0
Vibmon vdd ib_mon 0
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Xcp vdd vss up upb dn dnb ib_cp vss vdd vss vctrl cp
Vctl vctrl 0 {vlock:.6f} ac 1
Ho o 0 Vctl 1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
alter Vup dc = {vdd:.4f}
alter Vupb dc = 0
alter Vdn dc = {vdd:.4f}
alter Vdnb dc = 0
noise v(o) Vctl dec {ppd} {fmin:g} {fmax:g} 1
setplot noise1
wrdata {data_on} all
destroy all
alter Vup dc = 0
alter Vupb dc = {vdd:.4f}
alter Vdn dc = 0
alter Vdnb dc = {vdd:.4f}
noise v(o) Vctl dec {ppd} {fmin:g} {fmax:g} 1
setplot noise1
wrdata {data_off} all
quit
.endc
.end
