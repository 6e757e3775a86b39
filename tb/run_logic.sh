#!/usr/bin/env bash
# Logic bench of gadring_ctrl: compiles with Icarus (iverilog -g2012) and runs it. Prints the
# bench's lines, ending with "failures = M" and "N passed, M failed". Exits non-zero only if the
# compile or the run fails or the summary line is missing; the failures figure is judged elsewhere.
set -uo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
root="$(dirname "$here")"
work="$(mktemp -d -t gadring_logic.XXXXXX)"
trap 'rm -rf "$work"' EXIT
if ! iverilog -g2012 -I "$root/rtl" -o "$work/tb.vvp" \
        "$root/rtl/gadring_corr_core.sv" "$root/rtl/gadring_corr.sv" "$root/rtl/gadring_edge_count.sv" "$root/rtl/gadring_ctrl.sv" \
        "$root/tb/gadring_ctrl_tb.sv"; then
    echo "logic bench: compile failed" >&2
    exit 2
fi
vvp -n "$work/tb.vvp" > "$work/out.txt" 2>&1
rc=$?
grep -v '\$finish called' "$work/out.txt"
if [ $rc -ne 0 ]; then
    echo "logic bench: vvp exited with $rc" >&2
    exit 3
fi
if ! grep -Eq '^[0-9]+ passed, [0-9]+ failed$' "$work/out.txt" || ! grep -Eq '^failures = [0-9]+$' "$work/out.txt"; then
    echo "logic bench: summary line missing" >&2
    exit 4
fi
exit 0
