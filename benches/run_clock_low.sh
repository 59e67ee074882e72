#!/usr/bin/env bash
# usage: benches/run_clock_low.sh [corner] [tlow ...]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-ss}
shift || true
lows=("$@")
[ ${#lows[@]} -gt 0 ] || lows=(1n 0.5n 0.3n 0.2n 0.175n 0.15n 0.125n 0.1n)

scratch=$(mktemp -d "${TMPDIR:-/tmp}/ob_clock_low.$corner.XXXXXX")
extracted=$root/build/extracted/ob_tspcff_1.spice

# variant with the two CLK-gated pfets on pfet_01v8
cp "$extracted" "$scratch/hvt.spice"
sed -E 's/^(X[0-9]+ [^ ]+ CLK [^ ]+ [^ ]+ sky130_fd_pr__pfet_01v8)_hvt /\1 /' \
    "$extracted" > "$scratch/lvt_clk.spice"
changed=$(diff "$scratch/hvt.spice" "$scratch/lvt_clk.spice" | grep -c '^>' || true)
if [ "$changed" -ne 2 ]; then
    echo "expected 2 CLK-gated pfets, changed $changed" >&2
    exit 1
fi

for netlist in hvt lvt_clk; do
    for low in "${lows[@]}"; do
        "$root/benches/run_capture.sh" "$corner" "$scratch/$netlist.spice" "$low" \
            > "$scratch/$netlist.$low.out" 2>&1 &
    done
done
wait

# table
field() { awk -v name="$1" '$1 == name { print $3 }' "$2"; }
printf '| netlist | clk low (s) | capture_errors | clk_to_q_rise (s) | clk_to_q_fall (s) | run |\n'
printf '|---|---|---|---|---|---|\n'
for netlist in hvt lvt_clk; do
    for low in "${lows[@]}"; do
        out=$scratch/$netlist.$low.out
        run=ok
        grep -q "failed\|missing" "$out" && run=failed
        printf '| %s | %s | %s | %s | %s | %s |\n' "$netlist" "$low" \
            "$(field capture_errors "$out")" "$(field clk_to_q_rise "$out")" \
            "$(field clk_to_q_fall "$out")" "$run"
    done
done
echo "runs: $scratch"
