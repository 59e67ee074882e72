#!/usr/bin/env bash
# usage: benches/run_capture.sh tt|ss [netlist] [tlow]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:?corner tt or ss}
netlist=$(realpath "${2:-$root/build/extracted/ob_tspcff_1.spice}")
tlow=${3:-1n}

case $corner in
    tt | ss) ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# the capture deck with its low phase set, run by the common deck runner
deck=$(mktemp "${TMPDIR:-/tmp}/ob_capture.$corner.XXXXXX.sp")
sed -e "s/^\.param tlow = .*/.param tlow = $tlow/" "$root/benches/ob_tspcff_1_capture.sp" > "$deck"
exec "$root/benches/run_deck.sh" "$deck" "$netlist" ob_tspcff_1 "$corner"
