#!/usr/bin/env bash
# Builds the d_cosim libraries from source with Verilator, through ngspice's vlnggen script:
#   OUTDIR/mash_cosim.so   the modulator: rtl/mash_cosim.sv around rtl/mash.sv and rtl/hl_psmux.sv
#   OUTDIR/fdiv_cosim.so   the behavioural divider (bench only): benches/behavioural/fdiv_cosim.sv
#                          around rtl/mash.sv
# Usage: tools/build_cosim.sh OUTDIR      (the Makefile's `make cosim` gives build/cosim)
# Each source is first linted with verilator -Wall; any warning stops the build. vlnggen names
# its library after the first *.v argument, so each top is linked into a work folder under that
# name (with -sv, the sources stay SystemVerilog). vlnggen exits 0 even when Verilator fails, so
# success is judged by the library it leaves and its entry point. Verilator's own flags (-Os,
# -fpic) are used; nothing here adds machine-specific flags.
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

root="$(cd "$(dirname "$0")/.." && pwd)"
mkdir -p "$1"
outdir="$(cd "$1" && pwd)"

for tool in ngspice verilator make g++ nm; do
  command -v "$tool" >/dev/null || { echo "build_cosim: required tool '$tool' is not on PATH" >&2; exit 1; }
done

# build_one NAME TOP SOURCE...   (the first source holds TOP)
build_one() {
  local name="$1" top="$2"
  shift 2
  local srcs=("$@")
  local work="$outdir/$name.work"
  local start end

  start=$(date +%s)
  verilator --lint-only -Wall -sv --top-module "$top" "${srcs[@]}" \
    || { echo "build_cosim: $name: lint failed" >&2; return 1; }

  rm -rf "$work" "$outdir/$name.so"
  mkdir -p "$work"
  ln -s "${srcs[0]}" "$work/$name.v"
  (
    cd "$work"
    ngspice vlnggen -- -sv -Wall --top-module "$top" "$work/$name.v" "${srcs[@]:1}" \
      </dev/null >"$work/build.log" 2>&1
  ) || { echo "build_cosim: $name: ngspice vlnggen failed, see $work/build.log" >&2; return 1; }

  if [ ! -f "$work/$name.so" ]; then
    tail -n 30 "$work/build.log" >&2
    echo "build_cosim: $name: no library made, see $work/build.log" >&2
    return 1
  fi
  if grep -q -- '-march=native' "$work/build.log"; then
    echo "build_cosim: $name: compiled with -march=native, refused" >&2
    return 1
  fi
  local syms
  syms="$(nm -D --defined-only "$work/$name.so")"
  if ! grep -q ' Cosim_setup$' <<<"$syms"; then
    echo "build_cosim: $name: library lacks Cosim_setup" >&2
    return 1
  fi
  mv "$work/$name.so" "$outdir/$name.so"
  end=$(date +%s)
  echo "build_cosim: $outdir/$name.so ($((end - start)) s)"
}

build_one mash_cosim mash_cosim "$root/rtl/mash_cosim.sv" "$root/rtl/mash.sv" "$root/rtl/hl_psmux.sv"
build_one fdiv_cosim fdiv_cosim "$root/benches/behavioural/fdiv_cosim.sv" "$root/rtl/mash.sv"
