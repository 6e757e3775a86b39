#!/usr/bin/env bash
# Runs the RTL correction (gadring_corr, in Icarus) on a vector file.
# Usage: tb/run_corr.sh IN OUT   IN: lines "n s trim_offset trim_slope" (decimal pin codes)
#                                OUT: one line per input, the signed temp code (LSB 2^-7 C)
# Exits non-zero on any failure (compile, run, bad input, missing or short output).
set -euo pipefail
if [ $# -ne 2 ]; then echo "usage: $0 IN OUT" >&2; exit 2; fi
here="$(cd "$(dirname "$0")" && pwd)"
root="$(dirname "$here")"
in="$(realpath "$1")"
out="$(realpath -m "$2")"
[ -r "$in" ] || { echo "run_corr: cannot read $in" >&2; exit 2; }
work="$(mktemp -d -t gadring_corr.XXXXXX)"
trap 'rm -rf "$work"' EXIT
iverilog -g2012 -I "$root/rtl" -o "$work/corr.vvp" \
    "$root/rtl/gadring_corr_core.sv" "$root/rtl/gadring_corr.sv" "$root/tb/corr_file_tb.sv"
rm -f "$out"
vvp -n "$work/corr.vvp" "+in=$in" "+out=$out" > "$work/log.txt" 2>&1 || { cat "$work/log.txt" >&2; exit 3; }
grep -q "^corr_file_tb: [0-9]* lines" "$work/log.txt" || { cat "$work/log.txt" >&2; exit 3; }
expect=$(grep -c '[^[:space:]]' "$in" || true)
lines=$(wc -l < "$out")
if [ "$expect" -ne "$lines" ]; then
    echo "run_corr: $lines outputs for $expect inputs" >&2; exit 4
fi
