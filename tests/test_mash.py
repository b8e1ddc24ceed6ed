"""Tests of the MASH 1-1-1 modulator (rtl/mash.sv), run in Icarus Verilog.

Each case builds mash.sv with a small test bench into a temporary folder and runs it for 2^16
divided-clock cycles after the pipeline has filled. Checks:
  - bit-exact: P and S after every rising edge from reset release on equal those of the Python
    reference (model/mash.py: pipeline, LFSR dither, reset synchroniser), every cycle of every case;
  - mean ratio: mean(4P + S) = I + F/2^24 within 1e-4;
  - range: the modulator's y stays in -3..+4, and 4P + S = I + y with P 5..7, S < P, where y is
    the y register one clock late (what P and S were formed from);
  - noise shaping: the third running sum of (2^24 y[n] - x[n-6]) stays in (-2^24, 0], where
    x = frac + dither is what entered the first accumulator: the noise transfer function is
    (1 - z^-1)^3 and the signal path to P and S is a pure 6-clock delay (LATENCY);
  - reset: outputs defined (no X or Z) and equal to the integer word, with no divided clock at
    all and when reset is asserted while the clock runs.
Four deliberate test bugs kept in tests/cases/ are applied to copies of mash.sv; the same checks
must then fail (the modulator without dither fails the bit-exact check alone, design review R23).
The reference itself has tests of its own, without a simulator, at the end. A missing simulator
fails the tests; nothing here skips.
"""

import functools
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.mash import LATENCY, Mash, sequence  # noqa: E402

RTL = ROOT / "rtl" / "mash.sv"
CASES = ROOT / "tests" / "cases"

M = 1 << 24            # fractional word modulus
RUN_CYCLES = 1 << 16   # measured divided cycles
WARMUP = 16            # cycles after reset release before the measured window
MEAN_TOL = 1e-4
Y_MIN, Y_MAX = -3, 4

# (integer word, fractional word): one near 1/2 at each integer, and a spread of others.
RATIO_CASES = [
    (24, 0x800123),    # near 1/2
    (24, 0x000001),    # smallest step
    (24, 0x555555),    # about 1/3
    (24, 0xFFFFFF),    # largest word
    (25, 0x7FFEDC),    # near 1/2
    (25, 0x19999A),    # about 0.1
]

TB = r"""
// Test bench of mash.sv for tests/test_mash.py (generated into a temporary folder).
`timescale 1ns/1ps
module mash_tb #(
  parameter logic [22:0] Seed = 23'h000000   // the modulator's LfsrSeed (iverilog -Pmash_tb.Seed=)
);
  logic       clk = 1'b0;
  logic       rst_n;         // unknown until the driving gate settles
  logic [4:0] int_w;
  logic [23:0] frac_w;
  logic [2:0] p;
  logic [1:0] s;
  int         cycles;
  int         i;
  logic signed [3:0] y_prev;  // dut.y_q before the rising edge: the y that P and S take on it

  // Unknown bits are found by reduction XOR (x for any X or Z bit): Icarus 13 reads
  // $isunknown of a concatenation of port nets as 1 even when every bit is known.
  mash #(.LfsrSeed(Seed)) dut (.clk_i(clk), .rst_ni(rst_n), .int_i(int_w), .frac_i(frac_w), .p_o(p), .s_o(s));

  initial begin
    if (!$value$plusargs("int=%d", int_w)) $fatal(1, "no +int");
    if (!$value$plusargs("frac=%h", frac_w)) $fatal(1, "no +frac");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    // Reset with no divided clock at all (design review R11). The reset's driver resolves from
    // unknown to low after power-up; an asynchronous reset acts on that edge in simulation.
    #1 rst_n = 1'b0;
    #50;
    $display("NOCLK %0d %0d %0d", (^{p, s}) === 1'bx, p, s);
    // Release in step with the clock: rst_n rises after a falling edge, clock 122 MHz.
    #1 rst_n = 1'b1;
    for (i = 0; i < cycles; i++) begin
      y_prev = dut.y_q;
      #4.1 clk = 1'b1;
      #4.1 clk = 1'b0;
      // Mid-cycle: outputs, the y register as it stood before the last rising edge (P and S are
      // formed from it and registered on that edge), the dither bit and the internal reset that
      // the next rising edge will use.
      $display("S %0d %0d %0d %0d %0d %0d", (^{p, s, y_prev}) === 1'bx, p, s, y_prev,
               dut.dither, dut.rst_run_n);
    end
    // Reset asserted while the clock runs, 1 ns after a rising edge: outputs must return at once.
    #4.1 clk = 1'b1;
    #1 rst_n = 1'b0;
    #1 $display("ARST %0d %0d %0d", (^{p, s}) === 1'bx, p, s);
    #2.1 clk = 1'b0;
    $finish(0);
  end
endmodule
"""


class SimError(RuntimeError):
    """The simulator is missing, failed, or printed something that can't be read."""


def build(rtl: pathlib.Path, workdir: pathlib.Path, seed: int | None = None) -> pathlib.Path:
    """Compile rtl and the bench with Icarus into workdir; return the vvp image.
    seed: the modulator's LfsrSeed (None: the module's default)."""
    iverilog = shutil.which("iverilog")
    if iverilog is None or shutil.which("vvp") is None:
        raise SimError("iverilog/vvp not found on PATH: the modulator tests can't run")
    tb = workdir / "mash_tb.sv"
    tb.write_text(TB)
    image = workdir / "mash_tb.vvp"
    params = [] if seed is None else [f"-Pmash_tb.Seed={seed}"]
    res = subprocess.run([iverilog, "-g2012", *params, "-o", str(image), "-s", "mash_tb", str(tb), str(rtl)],
                         capture_output=True, text=True, timeout=120)
    if res.returncode != 0:
        raise SimError(f"iverilog failed:\n{res.stdout}{res.stderr}")
    return image


def run(image: pathlib.Path, int_word: int, frac: int, cycles: int) -> list[str]:
    vvp = shutil.which("vvp")
    if vvp is None:
        raise SimError("vvp not found on PATH")
    res = subprocess.run([vvp, "-n", str(image), f"+int={int_word}", f"+frac={frac:06x}",
                          f"+cycles={cycles}"], capture_output=True, text=True, timeout=600)
    if res.returncode != 0:
        raise SimError(f"vvp failed:\n{res.stdout[-2000:]}{res.stderr}")
    return res.stdout.splitlines()


def _value(tok: str):
    """An integer, or None for a value Icarus prints as unknown (x or z)."""
    if tok.lower() in ("x", "z"):
        return None
    return int(tok)


def parse(lines: list[str], cycles: int) -> dict:
    """Read the bench's lines; any other line, a missing or an extra one is an error."""
    out = {"noclk": None, "arst": None, "samples": []}
    for line in lines:
        f = line.split()
        if not f:
            continue
        try:
            if f[0] == "NOCLK" and len(f) == 4 and out["noclk"] is None:
                out["noclk"] = tuple(_value(v) for v in f[1:])
            elif f[0] == "ARST" and len(f) == 4 and out["arst"] is None:
                out["arst"] = tuple(_value(v) for v in f[1:])
            elif f[0] == "S" and len(f) == 7:
                out["samples"].append(tuple(_value(v) for v in f[1:]))
            else:
                raise SimError(f"unparsed line: {line!r}")
        except ValueError as exc:
            raise SimError(f"unparsed line: {line!r}") from exc
    if out["noclk"] is None or out["arst"] is None:
        raise SimError("bench output lacks its reset lines")
    if len(out["samples"]) != cycles:
        raise SimError(f"{len(out['samples'])} samples, expected {cycles}")
    for row in [out["noclk"], out["arst"]] + out["samples"]:
        if row[0] not in (0, 1) or (row[0] == 0 and None in row):
            raise SimError(f"line {row} contradicts its unknown flag")
    return out


# ------------------------------------------------------------------------------------------
# Measurements on the parsed samples: (unknown, p, s, y, dither, run) a cycle.
# ------------------------------------------------------------------------------------------

def mean_ratio(samples, start: int) -> float:
    """Mean of N = 4P + S over samples[start:]."""
    window = samples[start:]
    if not window:
        raise SimError("empty window")
    return sum(4 * p + s for (_, p, s, _, _, _) in window) / len(window)


def range_faults(samples, int_word: int) -> list[str]:
    """Every cycle where y leaves -3..+4, N != I + y, P leaves 5..7, S >= P, or a bit is unknown."""
    faults = []
    for n, (unk, p, s, y, _, _) in enumerate(samples):
        if unk:
            faults.append(f"cycle {n}: unknown output bits")
        elif not Y_MIN <= y <= Y_MAX:
            faults.append(f"cycle {n}: y = {y}")
        elif 4 * p + s != int_word + y:
            faults.append(f"cycle {n}: 4P+S = {4 * p + s}, I + y = {int_word + y}")
        elif not (5 <= p <= 7 and s < p):
            faults.append(f"cycle {n}: P = {p}, S = {s}")
    return faults


def shaping_worst(y_seq, x_seq, latency: int) -> int:
    """Largest excursion of the third running sum of (M y[n] - x[n - latency]) outside (-M, 0].

    For y = z^-latency x/M - (1 - z^-1)^3 r/M with 0 <= r < M (third-order noise shaping from
    a zero start), the third running sum is -r and the result is 0. Otherwise the distance by
    which it leaves (-M, 0], in LSB of the fractional word.
    """
    if len(y_seq) != len(x_seq) or not y_seq:
        raise SimError("shaping check needs equal, non-empty sequences")
    s1 = s2 = s3 = 0
    worst = 0
    for n, y in enumerate(y_seq):
        x = x_seq[n - latency] if n >= latency else 0
        s1 += M * y - x
        s2 += s1
        s3 += s2
        if s3 > 0:
            worst = max(worst, s3)
        elif s3 <= -M:
            worst = max(worst, -M + 1 - s3)
    return worst


@functools.lru_cache(maxsize=32)
def _reference(int_word: int, frac: int, seed: int, n: int) -> tuple:
    """(P, S) of the reference after each of the first n rising edges (kept: every case reruns it)."""
    ref = Mash(int_word, frac, seed)
    return tuple(ref.step() for _ in range(n))


def reference_faults(samples, int_word: int, frac: int, seed: int = 0) -> list[str]:
    """Every cycle whose (P, S) differs from the reference's after the same rising edge.

    samples[k] is printed after the (k+1)-th rising edge from reset release, as Mash.step() k+1."""
    if not samples:
        raise SimError("bit-exact check needs samples")
    faults = []
    for k, ((unk, p, s, _, _, _), want) in enumerate(zip(samples, _reference(int_word, frac, seed, len(samples)))):
        if unk or (p, s) != want:
            faults.append(f"cycle {k}: (P, S) = ({p}, {s}), reference {want}")
    return faults


def check_case(image: pathlib.Path, int_word: int, frac: int, seed: int = 0) -> dict:
    """Run one case; return every figure and the list of failed checks."""
    cycles = WARMUP + RUN_CYCLES
    out = parse(run(image, int_word, frac, cycles), cycles)
    samples = out["samples"]
    failed = []
    wrong = reference_faults(samples, int_word, frac, seed)
    if wrong:
        failed.append(f"bit-exact: {len(wrong)} of {len(samples)} cycles differ, first {wrong[0]}")
    faults = range_faults(samples, int_word)
    if faults:
        failed.append(f"range: {len(faults)} cycles, first {faults[0]}")
    for tag in ("noclk", "arst"):
        unk, p, s = out[tag]
        if unk or 4 * p + s != int_word:
            failed.append(f"reset ({tag}): unknown={unk}, P={p}, S={s}, I={int_word}")
    if any(smp[0] for smp in samples):
        failed.append("mean ratio and noise shaping: unknown samples, not measured")
        return {"mean": None, "err": None, "worst": None, "failed": failed,
                "y_min": None, "y_max": None}
    mean = mean_ratio(samples, WARMUP)
    target = int_word + frac / M
    ys = [y for (_, _, _, y, _, _) in samples]
    xs = [(frac + d) if r else 0 for (_, _, _, _, d, r) in samples]
    worst = shaping_worst(ys, xs, LATENCY)
    if abs(mean - target) > MEAN_TOL:
        failed.append(f"mean ratio {mean:.7f}, target {target:.7f}")
    if worst:
        failed.append(f"noise shaping: third running sum leaves (-2^24, 0] by {worst}")
    return {"mean": mean, "err": mean - target, "worst": worst, "failed": failed,
            "y_min": min(ys), "y_max": max(ys)}


# ------------------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return build(RTL, tmp_path_factory.mktemp("mash"))


def patched_image(tmp_path_factory, patch_name: str) -> pathlib.Path:
    work = tmp_path_factory.mktemp(patch_name.replace(".", "_"))
    copy = work / "mash.sv"
    shutil.copy(RTL, copy)
    patch_file = CASES / patch_name
    if shutil.which("patch") is None:
        raise SimError("patch not found on PATH")
    res = subprocess.run(["patch", "--no-backup-if-mismatch", "-s", str(copy), str(patch_file)],
                         capture_output=True, text=True, timeout=60)
    if res.returncode != 0:
        raise SimError(f"{patch_name} does not apply:\n{res.stdout}{res.stderr}")
    if copy.read_text() == RTL.read_text():
        raise SimError(f"{patch_name} changed nothing")
    return build(copy, work)


# ------------------------------------------------------------------------------------------
# The modulator
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("int_word,frac", RATIO_CASES,
                         ids=[f"I{i}-F{f:06x}" for i, f in RATIO_CASES])
def test_modulator(image, int_word, frac):
    r = check_case(image, int_word, frac)
    print(f"I={int_word} F=0x{frac:06x}: mean {r['mean']:.8f} err {r['err']:+.2e} "
          f"y {r['y_min']}..{r['y_max']}")
    assert not r["failed"], r["failed"]


# Each deliberate test bug, and the check expected to catch it (the others may catch it too).
BUGS = [
    ("mash_bug_sign.patch", "noise shaping"),
    ("mash_bug_offbyone.patch", "mean ratio"),
    ("mash_bug_nodither.patch", "bit-exact"),     # design review R23
    ("mash_bug_crossed.patch", "bit-exact"),
]


@pytest.mark.parametrize("patch_name,catcher", BUGS, ids=[b[0] for b in BUGS])
def test_checks_catch_bug(tmp_path_factory, patch_name, catcher):
    bad = patched_image(tmp_path_factory, patch_name)
    caught = []
    for int_word, frac in RATIO_CASES:
        caught += check_case(bad, int_word, frac)["failed"]
    print(f"{patch_name}: {len(caught)} failed checks, e.g. {caught[:2]}")
    assert caught, f"{patch_name} passed every check"
    assert any(c.startswith(catcher) for c in caught), caught
    if patch_name == "mash_bug_nodither.patch":
        # R23: without the reference every other check passes a modulator without dither
        assert all(c.startswith("bit-exact") for c in caught), caught
        assert len(caught) == len(RATIO_CASES)


def test_integer_word_outside_specification_held(image):
    # int_i outside 24..25 is outside the specification; the counters must still see P 5..7,
    # S < P (N held to 21..29).
    for int_word, n_expect in ((0, 21), (31, 29)):
        cycles = 2000
        out = parse(run(image, int_word, 0x800123, cycles), cycles)
        rows = [out["noclk"][1:], out["arst"][1:]] + [smp[1:3] for smp in out["samples"]]
        assert all(p is not None and 5 <= p <= 7 and s < p for p, s in rows)
        assert 4 * out["noclk"][1] + out["noclk"][2] == n_expect
        assert reference_faults(out["samples"], int_word, 0x800123) == []


def test_seed_reaches_the_dither_bit_exact(tmp_path):
    # The LfsrSeed parameter, a seed other than zero: the RTL equals the reference built with the
    # same seed, and differs from the reference with seed 0 (the seed is not ignored by either).
    seed, cycles = 0x2A5F1C, 3000
    out = parse(run(build(RTL, tmp_path, seed=seed), 24, 0x800123, cycles), cycles)
    assert reference_faults(out["samples"], 24, 0x800123, seed=seed) == []
    assert reference_faults(out["samples"], 24, 0x800123, seed=0)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError):
        build(RTL, tmp_path)


# ------------------------------------------------------------------------------------------
# The measurements themselves
# ------------------------------------------------------------------------------------------

def _sample(p, s, y, d=0, r=1, unk=0):
    return (unk, p, s, y, d, r)


def test_mean_ratio_known_answer():
    # N alternating 24, 25 -> 24.5; a factor of two or a swapped P/S would miss it.
    samples = [_sample(6, 0, 0), _sample(6, 1, 1)] * 8
    assert mean_ratio(samples, 0) == 24.5
    assert mean_ratio([_sample(5, 3, -1)] * 3 + [_sample(7, 1, 5)], 3) == 29.0
    with pytest.raises(SimError):
        mean_ratio(samples, len(samples))


def test_range_faults_both_orders():
    good = _sample(6, 0, 0)
    for bad in (_sample(7, 1, 5), _sample(5, 0, -4), _sample(6, 2, 1), _sample(6, 0, 0, unk=1)):
        assert range_faults([good, bad], 24) and range_faults([bad, good], 24)
    assert range_faults([_sample(5, 1, -3), _sample(7, 0, 4)], 24) == []
    assert range_faults([_sample(7, 1, 4)], 25) == []


def _shaped_pair(y_seq, r_seq, latency):
    """The inputs x for which y = z^-latency x/M - (1 - z^-1)^3 r/M holds exactly.

    x[n - latency] = M y[n] + (r[n] - 3 r[n-1] + 3 r[n-2] - r[n-3]); r and y are zero before
    latency, and the last latency inputs never reach y, so they are zero too.
    """
    r = lambda k: r_seq[k] if k >= 0 else 0
    x = [0] * len(y_seq)
    for n in range(latency, len(y_seq)):
        x[n - latency] = M * y_seq[n] + r(n) - 3 * r(n - 1) + 3 * r(n - 2) - r(n - 3)
    return x


def test_shaping_worst_known_answer():
    latency, length = 4, 8000
    y_seq = [0] * latency + [((n * 7) % 8) - 3 for n in range(latency, length)]
    r_seq = [0] * latency + [(n * 2654435761) % M for n in range(latency, length)]
    x_seq = _shaped_pair(y_seq, r_seq, latency)
    assert shaping_worst(y_seq, x_seq, latency) == 0
    # The residue at both ends of its range is still inside.
    r_edge = [0] * latency + [(M - 1) * (n % 2) for n in range(latency, length)]
    assert shaping_worst(y_seq, _shaped_pair(y_seq, r_edge, latency), latency) == 0
    # One LSB more at one input, y doubled, the input one clock early, the residue's sign
    # swapped: each leaves (-M, 0].
    x_more = list(x_seq)
    x_more[10] += 1
    assert shaping_worst(y_seq, x_more, latency) > 0
    assert shaping_worst([2 * y for y in y_seq], x_seq, latency) > 0
    assert shaping_worst(y_seq, x_seq, latency - 1) > 0
    x_neg = _shaped_pair(y_seq, [-v for v in r_seq], latency)
    assert shaping_worst(y_seq, x_neg, latency) > 0
    with pytest.raises(SimError):
        shaping_worst([], [], latency)
    with pytest.raises(SimError):
        shaping_worst([0, 0], [0], latency)


def test_parse_rejects_garbled_and_missing():
    good = ["NOCLK 0 6 0", "S 0 6 0 0 1 1", "S 0 6 1 1 0 1", "ARST 0 6 0"]
    assert len(parse(good, 2)["samples"]) == 2
    with pytest.raises(SimError):
        parse(good, 3)                                   # a sample missing
    with pytest.raises(SimError):
        parse(good[:-1], 2)                              # reset line missing
    with pytest.raises(SimError):
        parse(good[:1] + ["S 0 6 q 0 1 1"] + good[2:], 2)   # garbled value
    with pytest.raises(SimError):
        parse(good + ["VCD info: dumping"], 2)           # an unknown line
    with pytest.raises(SimError):
        parse([], 0)
    unknown = parse(["NOCLK 1 x x", "S 1 x 0 x 1 0", "ARST 0 6 0"], 1)
    assert unknown["noclk"] == (1, None, None) and unknown["samples"][0][1] is None
    with pytest.raises(SimError):
        parse(["NOCLK 0 x x", "S 0 6 0 0 1 1", "ARST 0 6 0"], 1)   # x with the flag clear


# ------------------------------------------------------------------------------------------
# The same modulator under ngspice's d_cosim (Verilator libraries from `make cosim`)
# ------------------------------------------------------------------------------------------

COSIM_DIR = pathlib.Path(os.environ.get("HUSHLANE_COSIM", ROOT / "build" / "cosim"))


def word_nodes(value: int, width: int, hi: str = "hi", lo: str = "lo") -> str:
    """Analog rail nodes for a static word, MSB first, as tie cells would tie it."""
    return " ".join(hi if (value >> b) & 1 else lo for b in range(width - 1, -1, -1))


def cosim_deck(kind: str, lib: pathlib.Path, int_word: int, frac: int, t_stop: str,
               vcd: pathlib.Path) -> str:
    """A small deck: mash_cosim on a 100 MHz clock, or fdiv_cosim on a 2.45 GHz d_osc."""
    fd = " ".join(f"f{b}" for b in range(23, -1, -1))
    common = f"""Vhi hi 0 1.8
Vlo lo 0 0
.model to_d adc_bridge(in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p)
.model to_a dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=20p t_fall=20p)
.model dut d_cosim(simulation="{lib}" delay=20p)
"""
    if kind == "mash":
        body = f"""Vclk clk_s 0 PULSE(0 1.8 5n 100p 100p 4.9n 10n)
Rclk clk_s clk_a 50
Cclk clk_a 0 5f
Vrst rst_a 0 PWL(0 0 52n 0 52.1n 1.8)
Aad [lo rst_a clk_a {word_nodes(int_word, 5)} {word_nodes(frac, 24)}] [srch rst_n clk i4 i3 i2 i1 i0 {fd}] to_d
Adut [srch rst_n clk i4 i3 i2 i1 i0 {fd}] [p2 p1 p0 s1 s0] dut
Ada [p2 p1 p0 s1 s0] [p2_a p1_a p0_a s1_a s0_a] to_a
"""
        nodes = "clk rst_n p2 p1 p0 s1 s0"
    else:
        body = f"""Vcntl cntl 0 0.5
Aosc cntl osc osc_2g45
.model osc_2g45 d_osc(cntl_array=[0 1] freq_array=[2.45e9 2.45e9] duty_cycle=0.5 init_phase=0
+ rise_delay=20p fall_delay=20p)
Vrst rst_a 0 PWL(0 0 10n 0 10.1n 1.8)
Aad [rst_a {word_nodes(int_word, 5)} {word_nodes(frac, 24)}] [rst_n i4 i3 i2 i1 i0 {fd}] to_d
Adut [rst_n osc i4 i3 i2 i1 i0 {fd}] [div p2 p1 p0 s1 s0] dut
Ada [div] [div_a] to_a
"""
        nodes = "osc rst_n div p2 p1 p0 s1 s0"
    return f"""* {kind} under d_cosim (generated by tests/test_mash.py)
{common}{body}.control
set num_threads=1
tran 10p {t_stop} 0 20p
eprvcd {nodes} > {vcd}
.endc
.end
"""


def read_vcd(text: str) -> list[tuple[int, str, str]]:
    """(time, name, value) for every change of a one-bit VCD; anything unread is an error."""
    ids, changes, now, in_defs = {}, [], None, True
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if in_defs:
            if f[0] == "$var":
                if len(f) < 6 or f[2] != "1":
                    raise SimError(f"VCD: unread definition {line!r}")
                ids[f[3]] = f[4]
            elif f[0] == "$enddefinitions":
                in_defs = False
            continue
        if f[0].startswith("#") and f[0][1:].isdigit():
            now = int(f[0][1:])
        elif f[0] in ("$dumpvars", "$end"):
            continue
        elif len(f) == 1 and f[0][0] in "01xz" and f[0][1:] in ids:
            changes.append((now if now is not None else 0, ids[f[0][1:]], f[0][0]))
        else:
            raise SimError(f"VCD: unread line {line!r}")
    if in_defs or not ids:
        raise SimError("VCD: no definitions")
    return changes


def run_deck(tmp: pathlib.Path, deck: str) -> str:
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found on PATH")
    (tmp / "deck.sp").write_text(deck)
    res = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, capture_output=True, text=True,
                         timeout=300)
    vcd = tmp / "deck.vcd"
    if res.returncode != 0 or not vcd.exists():
        raise SimError(f"ngspice failed:\n{res.stdout[-2000:]}{res.stderr[-2000:]}")
    for line in (res.stdout + res.stderr).splitlines():
        if "mismatched" in line or "Cannot open" in line or "failed to load" in line:
            raise SimError(f"d_cosim: {line}")
    return vcd.read_text()


def cosim_lib(name: str) -> pathlib.Path:
    lib = COSIM_DIR / f"{name}.so"
    if not lib.exists():
        raise SimError(f"{lib} missing: run `make cosim` (tools/build_cosim.sh) first")
    return lib


def bits(state: dict, names: list[str]) -> int:
    return int("".join(state[n] for n in names), 2)


def test_mash_cosim_matches_icarus(image, tmp_path):
    # 100 MHz clock through adc_bridge; N sampled at each falling clock edge after release.
    int_word, frac, cycles = 24, 0x800123, 300
    text = run_deck(tmp_path, cosim_deck("mash", cosim_lib("mash_cosim"), int_word, frac,
                                         "3.06u", tmp_path / "deck.vcd"))
    state, n_seq, n_reset = {}, [], None
    for _, name, v in read_vcd(text):
        if name == "clk" and v == "0" and state.get("clk") == "1":
            n = 4 * bits(state, ["p2", "p1", "p0"]) + bits(state, ["s1", "s0"])
            if state["rst_n"] == "1":
                n_seq.append(n)
            else:
                n_reset = n
        state[name] = v
    assert n_reset == int_word
    ref = parse(run(image, int_word, frac, len(n_seq)), len(n_seq))["samples"]
    assert len(n_seq) >= cycles - 6
    assert n_seq == [4 * p + s for (_, p, s, _, _, _) in ref]
    assert n_seq == sequence(int_word, frac, len(n_seq))         # and the Python reference


def test_fdiv_cosim_period_is_nk(image, tmp_path):
    # d_osc at 2.45 GHz. The osc cycles from one div rising edge to the next equal the N that
    # p/s showed just before the first of them (read at the osc edge that raised div, whose
    # modulator update reaches p/s with div, one d_cosim delay later); the sequence of lengths
    # is the integer word, then the modulator's sequence.
    int_word, frac = 25, 0x7FFEDC
    text = run_deck(tmp_path, cosim_deck("fdiv", cosim_lib("fdiv_cosim"), int_word, frac,
                                         "1.5u", tmp_path / "deck.vcd"))
    state, osc_edges, n_at_edge, starts = {}, 0, None, []
    for _, name, v in read_vcd(text):
        rising = v == "1" and state.get(name) == "0"
        state[name] = v
        if name == "osc" and rising:
            osc_edges += 1
            n_at_edge = 4 * bits(state, ["p2", "p1", "p0"]) + bits(state, ["s1", "s0"])
        elif name == "div" and rising:
            starts.append((osc_edges, n_at_edge))
    lengths = [(b[0] - a[0], a[1]) for a, b in zip(starts, starts[1:])]
    assert len(lengths) > 100
    assert all(cycles == n for cycles, n in lengths), lengths[:10]
    assert lengths[0][1] == int_word
    ref = parse(run(image, int_word, frac, len(lengths) - 1), len(lengths) - 1)["samples"]
    assert [n for _, n in lengths[1:]] == [4 * p + s for (_, p, s, _, _, _) in ref]
    assert [n for _, n in lengths[1:]] == sequence(int_word, frac, len(lengths) - 1)


def test_read_vcd_known_and_garbled():
    good = "$var wire 1 ! clk $end\n$var wire 1 # p2 $end\n$enddefinitions $end\n" \
           "$dumpvars\n0!\n1#\n$end\n#20\n1!\n#30\n0#\n"
    assert read_vcd(good) == [(0, "clk", "0"), (0, "p2", "1"), (20, "clk", "1"), (30, "p2", "0")]
    with pytest.raises(SimError):
        read_vcd(good + "1?\n")                       # an unknown signal
    with pytest.raises(SimError):
        read_vcd(good.replace("$enddefinitions $end\n", ""))
    with pytest.raises(SimError):
        read_vcd(good.replace("wire 1 #", "wire 3 #"))  # a vector
    with pytest.raises(SimError):
        read_vcd("")


# ------------------------------------------------------------------------------------------
# The Python reference itself (model/mash.py), without a simulator
# ------------------------------------------------------------------------------------------

def test_reference_faults_known_and_garbled():
    ref = Mash(24, 0x800123)
    good = [_sample(*ref.step(), 0) for _ in range(40)]
    assert reference_faults(good, 24, 0x800123) == []
    crossed = list(good)
    k = next(i for i, (_, p, s, _, _, _) in enumerate(good) if s in (1, 2))
    crossed[k] = _sample(good[k][1], 3 - good[k][2], 0)          # S's two bits swapped, once
    assert len(reference_faults(crossed, 24, 0x800123)) == 1
    assert len(reference_faults(good, 25, 0x800123)) == 40        # the other integer word
    assert reference_faults(good[:1] + [_sample(6, 0, 0, unk=1)], 24, 0x800123)
    with pytest.raises(SimError):
        reference_faults([], 24, 0x800123)


def test_reference_lfsr_known_start_and_maximal_length():
    from model.mash import lfsr_next
    # From zero the XNOR feedback shifts in ones until bit 17 is set (18 shifts), then zeros.
    q, states = 0, []
    for _ in range(20):
        q = lfsr_next(q)
        states.append(q)
    assert states[:18] == [(1 << k) - 1 for k in range(1, 19)]
    assert states[18] == (1 << 19) - 2 and states[19] == (1 << 20) - 4
    # x^23 + x^18 + 1 is primitive: 2^23 - 1 states before the first comes back
    q0 = q = 0x2A5F1C
    for n in range(1, 1 << 23):
        q = lfsr_next(q)
        if q == q0:
            break
    assert n == (1 << 23) - 1 and q == q0
    assert lfsr_next((1 << 23) - 1) == (1 << 23) - 1              # all ones: the lock-up state


def test_reference_reset_release_on_the_third_edge():
    m = Mash(25, 0xABC123)
    assert m.out() == (6, 1)                                      # before any edge: N = I
    for _ in range(2):                                            # edges 1, 2: the synchroniser fills
        assert m.step() == (6, 1)
        assert m.lo == [0, 0, 0] and m.lfsr == 0 and m.frac_hi == 0
    assert m.out_run == 0 and (m.p, m.s) == (0, 0)                # the output flops not loaded yet
    m.step()                                                      # edge 3: the first accumulator moves
    assert m.lo == [0x123, 0, 0] and m.frac_hi == 0xABC and m.hi == [0, 0, 0] and m.lfsr == 1
    assert m.out_run == 1 and (m.p, m.s) == (6, 1)                # p_q, s_q take I + y_q (0) on it
    m.reset()
    assert m.sync == 0 and m.step() == (6, 1) and m.lo == [0, 0, 0]


@pytest.mark.parametrize("int_word,frac", RATIO_CASES, ids=[f"I{i}-F{f:06x}" for i, f in RATIO_CASES])
def test_reference_mean_range_and_shaping(int_word, frac):
    m = Mash(int_word, frac)
    ys, xs, ns = [], [], []
    for _ in range(WARMUP + RUN_CYCLES):
        y_prev = m.y                                              # as the bench reads y: before the edge
        p, s = m.step()
        ns.append(4 * p + s)
        ys.append(y_prev)
        # as the bench reads x after each edge: the dither bit and the run state the next edge uses
        xs.append(frac + m.dither if m.sync >> 1 else 0)
    mean = sum(ns[WARMUP:]) / RUN_CYCLES
    assert abs(mean - (int_word + frac / M)) < MEAN_TOL
    assert min(ys) >= Y_MIN and max(ys) <= Y_MAX
    assert all(n == int_word + y for n, y in zip(ns, ys))
    assert LATENCY == 6                                           # 5 clocks to y_q, 1 to p_q, s_q (mash.sv)
    assert shaping_worst(ys, xs, LATENCY) == 0
    assert shaping_worst(ys, xs, LATENCY + 1) > 0                 # the latency is 6, not 7
    assert shaping_worst(ys, xs, LATENCY - 1) > 0                 # nor 5


def test_reference_dither_moves_the_sequence():
    # Same word, seeds apart: different sequences with the same mean (the dither is live in the model).
    a, b = sequence(24, 0x800000, 4000), sequence(24, 0x800000, 4000, seed=0x155555)
    assert a != b
    assert abs(sum(a[16:]) - sum(b[16:])) <= 8
    assert sequence(24, 0x800000, 100) == a[:100] and sequence(24, 0x800000, 0) == []


def test_reference_holds_words_outside_the_specification():
    assert set(sequence(0, 0x800123, 500)) == {21}
    assert set(sequence(31, 0x800123, 500)) == {29}


@pytest.mark.parametrize("args", [(32, 0, 0), (-1, 0, 0), (24, M, 0), (24, -1, 0), (24.0, 0, 0),
                                  (24, 0, (1 << 23) - 1), (24, 0, 1 << 23), (None, 0, 0)])
def test_reference_refuses_words_outside_its_ports(args):
    with pytest.raises(ValueError):
        Mash(*args)


def test_sequence_refuses_a_bad_count():
    with pytest.raises(ValueError):
        sequence(24, 0, -1)
    with pytest.raises(ValueError):
        sequence(24, 0, 2.5)
