#!/usr/bin/env bash
# usage: benches/run_deck.sh deck netlist cell tt|ss|ff
set -euo pipefail

deck=$(realpath "${1:?bench deck}")
netlist=$(realpath "${2:?cell netlist}")
cell=${3:?cell name}
corner=${4:?corner tt, ss or ff}

case $corner in
    tt) temp=25 ;;
    ss) temp=100 ;;
    ff) temp=125 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

grep -qiE "^\.subckt[[:space:]]+$cell([[:space:]]|$)" "$netlist" || { echo "$netlist has no subckt $cell" >&2; exit 1; }

scratch=$(mktemp -d "${TMPDIR:-/tmp}/ob_deck.$(basename "$deck" .sp).$corner.XXXXXX")
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$scratch/.spiceinit"

# inner nets that the cell has, as its device lines name them
nets=$(awk 'tolower(substr($1, 1, 1)) ~ /[xm]/ { for (i = 2; i <= 5; i++) print tolower($i) }' "$netlist" | sort -u)
vectors="v(CLK) v(D) v(Q)"
for net in x y qb pb p m qi; do
    grep -qx "$net" <<<"$nets" && vectors="$vectors v(xdut.$net)"
done
grep -qiE '^xdut .*RESET_B' "$deck" && vectors="$vectors v(RESET_B)"

# top deck
{
    echo "$(basename "$deck" .sp), $corner ${temp}C"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    echo ".temp $temp"
    echo ".param vdd = 1.8"
    echo ".include $netlist"
    tail -n +2 "$deck" | sed -e "/^\.end$/d"
    # quit before the batch pass: a second pass in the same process fails every param measure
    echo ".control"
    echo "run"
    echo "write top.raw $vectors"
    echo "quit"
    echo ".endc"
    echo ".end"
} > "$scratch/top.sp"

cd "$scratch"
status=0
ngspice -b -o top.log top.sp > /dev/null 2>&1 || status=$?

measures=$(grep -ioE '^\.meas(ure)?[[:space:]]+tran[[:space:]]+[a-z0-9_]+' top.sp | awk '{ print tolower($3) }')
grep -E '^[a-z0-9_]+[[:space:]]*=' top.log || true
echo "log: $scratch/top.log"

if [ "$status" -ne 0 ] || grep -qiE "^error|failed|singular|timestep too small" top.log; then
    echo "ngspice or a measure failed" >&2
    exit 1
fi
for name in $measures; do
    grep -qE "^$name[[:space:]]*=" top.log || { echo "missing $name" >&2; exit 1; }
done
