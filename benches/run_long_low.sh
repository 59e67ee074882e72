#!/usr/bin/env bash
# usage: benches/run_long_low.sh corner low_ns [without_mp13]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:?corner tt, ss or ff}
low=${2:?clock-low time in ns}
netlist=$root/build/extracted/ob_tspcff_1.spice
case $corner in
    tt) temp=25 ;;
    ss) temp=100 ;;
    ff) temp=125 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

scratch=$(mktemp -d "${TMPDIR:-/tmp}/ob_long_low.$corner.XXXXXX")
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$scratch/.spiceinit"

# the variant drops MP13, the pfet that keeps Y precharged while Q is 1
if [ "${3:-}" = without_mp13 ]; then
    awk '/^X/ && $3 == "qb" && ($2 == "p1" || $4 == "p1") { dropped++; next } { print } END { if (dropped != 1) exit 1 }' \
        "$netlist" > "$scratch/cell.spice" || { echo "expected one pfet from p1 gated by qb" >&2; exit 1; }
else
    cp "$netlist" "$scratch/cell.spice"
fi

# the capture_long deck with its clock-low phase stretched from 1000 ns to the given time
rise=$((54 + low))
{
    echo "ob_tspcff_1 capture_long with a $low ns clock-low phase, $corner ${temp}C"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    echo ".temp $temp"
    echo ".param vdd = 1.8"
    echo ".include cell.spice"
    tail -n +2 "$root/benches/ob_tspcff_1_capture_long.sp" | sed -e '/^\.end$/d' \
        -e "s/1054n 0 1054.1n {vdd} 1055n {vdd} 1055.1n 0/${rise}n 0 ${rise}.1n {vdd} $((rise + 1))n {vdd} $((rise + 1)).1n 0/" \
        -e "s/^\.tran 5p 1056n/.tran 1n $((rise + 2))n 0 2n/" \
        -e "s/AT=1053.75n/AT=$((rise - 1)).75n/" -e "s/AT=1055.55n/AT=$((rise + 1)).55n/" -e "s/TO=1054n/TO=${rise}n/"
    echo ".measure tran y_min MIN v(xdut.y) FROM=55n TO=${rise}n"
    echo ".measure tran qb_max MAX v(xdut.qb) FROM=55n TO=${rise}n"
    echo ".control"
    echo "run"
    echo "quit"
    echo ".endc"
    echo ".end"
} > "$scratch/top.sp"

cd "$scratch"
ngspice -b -o top.log top.sp > /dev/null 2>&1 || { echo "ngspice failed, see $scratch/top.log" >&2; exit 1; }
grep -E "^(q_low_held|q_low_min|q_after_low|y_min|qb_max|capture_long_errors)[[:space:]]+=" top.log
echo "log: $scratch/top.log"
