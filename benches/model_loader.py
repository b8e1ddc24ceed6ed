"""model_loader: benches/model.py (the model bench) as a module, for the benches that share its
run_deck, BenchError and measurements (loop, pump, qstart). It is loaded under the name
`model_bench`, once a process, since the package model/ holds the name `model`."""
import importlib.util
import pathlib
import sys

MODEL_BENCH = pathlib.Path(__file__).resolve().parent / "model.py"


def model_bench():
    """The model bench's module (loaded on the first call, the same module after)."""
    mod = sys.modules.get("model_bench")
    if mod is None:
        spec = importlib.util.spec_from_file_location("model_bench", MODEL_BENCH)
        mod = importlib.util.module_from_spec(spec)
        sys.modules["model_bench"] = mod
        spec.loader.exec_module(mod)
    return mod
