#!/usr/bin/env bash
# Runs signoff whole on each configuration given, prints the pending list and fails on SIGNOFF FAIL or ERROR.
set -uo pipefail

if [ $# -eq 0 ]; then
    echo "signoff_all: no configuration given" >&2
    exit 2
fi

status=0
for config in "$@"; do
    log="build/signoff_$(basename "$config" .toml).log"
    mkdir -p build
    signoff run "$config" 2>&1 | tee "$log"
    verdict=$(tail -n 1 "$log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "signoff_all: $config ended with: $verdict" >&2; status=1 ;;
    esac
done

echo "== signoff/pending =="
cat signoff/pending || status=1
exit $status
