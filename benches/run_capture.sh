#!/usr/bin/env bash
# usage: benches/run_capture.sh tt|ss [netlist] [tlow]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:?corner tt or ss}
netlist=$(realpath "${2:-$root/build/extracted/ob_tspcff_1.spice}")
tlow=${3:-1n}
bench=$root/benches/ob_tspcff_1_capture.sp

case $corner in
    tt) temp=25 ;;
    ss) temp=100 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

scratch=$(mktemp -d "${TMPDIR:-/tmp}/ob_capture.$corner.XXXXXX")

cat > "$scratch/.spiceinit" <<SPICEINIT
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
SPICEINIT

# top deck
{
    echo "ob_tspcff_1 capture, $corner ${temp}C"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    echo ".temp $temp"
    echo ".param vdd = 1.8"
    echo ".include $netlist"
    tail -n +2 "$bench" | sed -e "s/^\.param tlow = .*/.param tlow = $tlow/" -e "/^\.end$/d"
    # quit before the batch pass: a second pass in the same process fails every param measure
    echo ".control"
    echo "run"
    echo "write top.raw v(CLK) v(D) v(Q) v(xdut.x) v(xdut.y) v(xdut.qb)"
    echo "quit"
    echo ".endc"
    echo ".end"
} > "$scratch/top.sp"

cd "$scratch"
status=0
ngspice -b -o top.log top.sp > /dev/null 2>&1 || status=$?

measures=(clk_to_q_rise clk_to_q_fall capture_errors qb_dip_min qb_dip_depth q_glitch_max)
grep -E "^($(IFS='|'; echo "${measures[*]}"))[[:space:]]+=" top.log || true
echo "log: $scratch/top.log"

if [ "$status" -ne 0 ] || grep -qiE "^error|failed|singular|timestep too small" top.log; then
    echo "ngspice or a measure failed" >&2
    exit 1
fi
for name in "${measures[@]}"; do
    grep -qE "^$name[[:space:]]+=" top.log || { echo "missing $name" >&2; exit 1; }
done
