#!/usr/bin/env bash
# Installs what the build and the tests use on a fresh machine of the chip kind.
set -euo pipefail

missing=()
for tool in make ngspice yosys iverilog verilator openroad klayout magic netgen signoff; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: ${missing[*]} not found; these come with the machine, not with a package" >&2
    exit 1
fi

if ! command -v patch >/dev/null; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq patch
fi

python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest numpy matplotlib

if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2
    exit 1
fi
