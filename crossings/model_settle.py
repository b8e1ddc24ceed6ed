#!/usr/bin/env python3
"""model_settle: the model bench (benches/model.py, whole) at a crossing, its oscillator's settle runs longer.

    signoff sim crossings/crossings.toml model --corner CROSSING --samples 0
    python3 crossings/model_settle.py [--settle-ns 300] [--fast-us 3]

benches/model.py starts every oscillator it runs from the oscillator bench's settle run (benches/
settled.py on benches/vco.py settle_point: fast high, 90 ns), and a point whose tail's gate still
moves more than 10 mV over that run's last 10 ns fails. At x_ss_plow and x_ff_hot, where the amplitude
loop comes down from the bias's largest currents, the end bands' tail gates did (crossings/vco_ends.py),
so the model bench would stop at its first such band; and at x_ss_hot, where every point passed the
quiet test, the 90 ns points still read band 30 10 MHz low (0.665 against 0.579 V a side after 300 ns,
vco_ends), so the power-up run, which benches/vco.py simulate_powerup judges against its own settled
point, ended 6.4 MHz off that point against a tolerance of 1.54 MHz and the bench failed (signoff sim
of this configuration at x_ss_hot). This runs the same bench, unchanged, with every settle run of
benches/vco.py at --settle-ns (default 300 ns, as the crossings' vco_ends): those of benches/settled.py
and those of the vco bench's own power-up that the model bench calls; the written window and the
quiet test as they are. With 300 ns the power-up at x_ss_hot still ended 5.1 MHz off (tolerance
1.57 MHz): the vco bench's power-up holds `fast` high for 500 ns (T_FAST), where the sequencer holds it
for its StartupCycles, 300 reference cycles (3 us; rtl/hl_seq.sv), and the oscillator from the bias
block's enable settles by 0.7 to 1.7 us at ff and ss (design failures, amplitude loop, third attempt).
--fast-us sets the power-up's fast time (default the sequencer's 3 us), the run ending 200 ns after it
as the bench's does. Everything else, its figures and its exit status are benches/model.py's.
"""
import argparse
import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SEQ_FAST_US = 3.0       # us: the sequencer's StartupCycles (300) of the 100 MHz reference with fast high


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def vco_with(settle_ns, fast_us=None):
    """benches/vco.py, loaded, with a settle run of settle_ns (its written window, the last
    SETTLE_TSTOP - SETTLE_TSAVE, kept) and, with fast_us, its power-up's fast time (T_FAST) at fast_us,
    the run ending as long after it as the bench's (T_UP_END - T_FAST)."""
    vco = load(BENCHES / "vco.py", "vco_bench_long_settle")
    keep = vco.SETTLE_TSTOP - vco.SETTLE_TSAVE
    if not settle_ns * 1e-9 > 2 * keep:
        raise ValueError(f"settle run of {settle_ns} ns: shorter than twice its written window ({keep * 1e9:g} ns)")
    vco.SETTLE_TSTOP = settle_ns * 1e-9
    vco.SETTLE_TSAVE = vco.SETTLE_TSTOP - keep
    if fast_us is not None:
        after = vco.T_UP_END - vco.T_FAST
        if not fast_us * 1e-6 > after:
            raise ValueError(f"fast for {fast_us} us: shorter than the run after it ({after * 1e9:g} ns)")
        vco.T_FAST = fast_us * 1e-6
        vco.T_UP_END = vco.T_FAST + after
    return vco


def settled_with(settle_ns, vco=None):
    """benches/settled.py, loaded, whose Settled takes its settle runs from `vco` (vco_with(settle_ns)
    when None)."""
    vco = vco or vco_with(settle_ns)
    st = load(BENCHES / "settled.py", "settled_long_settle")
    base = st.Settled

    class Settled(base):
        def __init__(self, header, netlist, workdir, settle=None, lines=None):
            super().__init__(header, netlist, workdir, settle or vco.settle_point, lines or vco.ic_lines)

    st.Settled = Settled
    return st


def patched_model(settle_ns, fast_us=None):
    """benches/model.py, loaded, whose settled points (benches/settled.py) and whose load of benches/vco.py
    (the power-up) both take a benches/vco.py with settle runs of settle_ns; raises ValueError on a
    settle run shorter than twice its written window."""
    vco = vco_with(settle_ns, fast_us)
    st = settled_with(settle_ns, vco)
    model = load(BENCHES / "model.py", "model_bench_long_settle")
    model._settled = lambda: st
    load_module = model.load_module

    def load_long(path, name):
        """benches/vco.py as the settle runs above have it; any other module as the bench loads it."""
        if pathlib.Path(path).resolve() == (BENCHES / "vco.py").resolve():
            return vco
        return load_module(path, name)

    model.load_module = load_long
    return model


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--settle-ns", type=float, dest="settle_ns", default=300.0)
    ap.add_argument("--fast-us", type=float, dest="fast_us", default=SEQ_FAST_US)
    a = ap.parse_args(argv)
    try:
        model = patched_model(a.settle_ns, a.fast_us)
    except ValueError as exc:
        print(f"model_settle: {exc}", file=sys.stderr)
        return 2
    print(f"# model bench (benches/model.py) with the oscillator's settle runs of {a.settle_ns:g} ns and its "
          f"power-up's fast high for {a.fast_us:g} us", flush=True)
    return model.main()


if __name__ == "__main__":
    sys.exit(main())
