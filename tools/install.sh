#!/usr/bin/env bash
# Installs what the benches, the model and the tests use, on a fresh machine.
set -euo pipefail

need_apt=()
command -v rsync >/dev/null || need_apt+=(rsync)
command -v patch >/dev/null || need_apt+=(patch)
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi

python3 -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib

for tool in ngspice openvaf verilator iverilog; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "missing kit: ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
