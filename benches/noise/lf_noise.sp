* lf_noise: the loop filter's resistors' noise at vtune, open loop. Filled in and run by model/noise.py.
* The filter (ip/lf.sp) with vctrl fed from the lock voltage {vlock:.4f} V through Rbig = 1 Gohm,
* which stands for the pump's output resistance (megohms) and sets the DC point; its own noise
* is listed apart and not counted. .noise at vtune over {fmin:g}..{fmax:g} Hz gives each
* resistor's voltage density there, the loop open (the pump a current source).
.include {header}
.include {netlist}
Vin vin 0 {vlock:.6f} ac 1
Rbig vin vctrl 1G
Xlf vctrl vtune 0 lf
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
noise v(vtune) Vin dec {ppd} {fmin:g} {fmax:g} 1
setplot noise1
wrdata {data} all
quit
.endc
.end
