#!/usr/bin/env bash
# Logic benches of gadring_ctrl, compiled with Icarus (iverilog -g2012) and run: gadring_ctrl_tb
# (behavioural rings: dead and stuck rings, overflow, reset and en mid-conversion, the correction
# against an integer reference) and gadring_model_logic_tb (the real-number ring model: no x or z
# on any output from reset through a reset mid-conversion, readings against the model's own
# temperature). Prints each bench's case lines, then "failures = M" and "N passed, M failed" over
# both. Exits non-zero only if a compile or a run fails or a bench's summary line is missing; the
# failures figure is judged elsewhere.
set -uo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
root="$(dirname "$here")"
work="$(mktemp -d -t gadring_logic.XXXXXX)"
trap 'rm -rf "$work"' EXIT
rtl=("$root"/rtl/*.sv)
passed=0
failed=0
for tb in gadring_ctrl_tb gadring_model_logic_tb; do
    if ! iverilog -g2012 -I "$root/rtl" -s "$tb" -o "$work/$tb.vvp" "${rtl[@]}" "$root/model/gadring_rings.sv" "$root/tb/$tb.sv"; then
        echo "logic bench: $tb: compile failed" >&2
        exit 2
    fi
    vvp -n "$work/$tb.vvp" > "$work/$tb.txt" 2>&1
    rc=$?
    grep -v -E '\$finish called|^failures = |^[0-9]+ passed, [0-9]+ failed$' "$work/$tb.txt" | sed "s/^/$tb: /"
    if [ $rc -ne 0 ]; then
        echo "logic bench: $tb: vvp exited with $rc" >&2
        exit 3
    fi
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/$tb.txt")
    if [ -z "$summary" ] || ! grep -Eq '^failures = [0-9]+$' "$work/$tb.txt"; then
        echo "logic bench: $tb: summary line missing" >&2
        exit 4
    fi
    passed=$((passed + $(echo "$summary" | awk '{print $1}')))
    failed=$((failed + $(echo "$summary" | awk '{print $3}')))
done
echo "failures = $failed"
echo "$passed passed, $failed failed"
exit 0
