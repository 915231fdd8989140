#!/usr/bin/env bash
# Icarus testbench run
#
# Usage: scripts/icarus.sh TOP FIGURE FILE...
# Compiles FILE... with TOP as the root, runs it, and fails unless the run
# ends by itself and prints "FIGURE = integer".
set -euo pipefail

top=$1
figure=$2
shift 2

# Check the tools
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "error: $tool not found" >&2
        exit 1
    fi
done

out=${SIGNOFF_DIR:-build/icarus}/$top
mkdir -p "$out"

# Compile
echo "compiling $top"
iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "$@"

# Run
echo "running $top"
vvp -n "$out/$top.vvp" | tee "$out/$top.log"

# Require the figure
if ! grep -Eq "^$figure = [0-9]+$" "$out/$top.log"; then
    echo "error: $top printed no $figure" >&2
    exit 1
fi
