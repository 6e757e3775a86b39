#!/usr/bin/env bash
# Synthesises gadring_ctrl (read_slang) to IHP sg13g2_stdcell, typical library, and prints the
# cell count as "cells = N". Usage: tb/run_synth.sh [LOGFILE]. Exits non-zero on any error.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
root="$(dirname "$here")"
lib="${PDK_ROOT:?PDK_ROOT not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
log="${1:-$(mktemp -t gadring_synth.XXXXXX.log)}"
cd "$root"
yosys -l "$log" -q -p "
read_liberty -lib $lib
read_slang -I rtl $(ls rtl/*.sv | tr "\n" " ") --top gadring_ctrl
synth -top gadring_ctrl
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
tee -o /dev/stdout stat -liberty $lib
check -assert
" > "$log.stat"
cells=$(awk '/cells$/ {n=$1} END {print n}' "$log.stat")
if [ -z "$cells" ]; then
    cells=$(grep -E "Number of cells" "$log.stat" | tail -1 | awk '{print $NF}')
fi
grep -i "warning" "$log" | grep -v " 0 warnings" | sort | uniq -c || true
echo "cells = $cells"
