#!/usr/bin/env bash
# Installs what hush-lane uses on a fresh machine of this kind: Debian packages and the pinned Python
# packages. The EDA tools (ngspice 45, Verilator, Icarus, Magic, netgen, KLayout, signoff) come with the machine; a missing one
# stops here with its name.
set -euo pipefail
cd "$(dirname "$0")/.."
export HOME="${HOME:-/tmp/hushlane-home}"
mkdir -p "$HOME"
apt-get update -qq
DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends make patch git g++ binutils ca-certificates >/dev/null
python3 -m pip install -q -r requirements.txt
for tool in ngspice verilator iverilog vvp g++ nm patch magic netgen klayout signoff; do
  command -v "$tool" >/dev/null || { echo "setup: required tool '$tool' is not on PATH" >&2; exit 1; }
done
echo "setup: done"
