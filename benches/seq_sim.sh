#!/usr/bin/env bash
# seq_sim.sh TB FIGURE: compile the sequencer's RTL with benches/TB.sv in Icarus (iverilog -g2012) and run it (vvp).
# The command of the signoff benches seq_bench (TB seq_tb, FIGURE failures) and seq_reset (TB seq_reset_tb, FIGURE
# unknown_outputs). It works in $SIGNOFF_DIR, or in build/seq/TB when run by hand, and writes nothing else.
# It prints the bench's output, whose last line must be `FIGURE = N`, and exits 0. A missing tool, a compile error, a
# simulator error or crash, a time-out (300 s; the benches take about a second) or a last line that is not the
# figure: the output goes to stderr with its `name = number` lines defused, and the script exits 1, printing no figure.
set -uo pipefail

[[ $# -eq 2 ]] || { echo "usage: $0 TB FIGURE" >&2; exit 2; }
tb=$1
figure=$2
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/seq/$tb}
mkdir -p "$out" || exit 1

# No figure on any failure: every line that reads like a figure is shown as `name: number`.
fail() {
    echo "$tb: $1" >&2
    if [[ -n ${2:-} && -f $2 ]]; then sed -E 's/^([A-Za-z_][A-Za-z0-9_.]*) = /\1: /' "$2" >&2; fi
    exit 1
}

for tool in iverilog vvp timeout; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done

iverilog -V 2>&1 | sed -n 1p >"$out/$tb.compile.log"
iverilog -g2012 -Wall -Wno-timescale -s "$tb" -o "$out/$tb.vvp" \
    "$root/rtl/reetia_seq_cg.sv" "$root/rtl/reetia_seq.sv" "$root/benches/$tb.sv" >>"$out/$tb.compile.log" 2>&1 ||
    fail "iverilog failed (log below)" "$out/$tb.compile.log"
[[ -s $out/$tb.vvp ]] || fail "iverilog wrote no $out/$tb.vvp" "$out/$tb.compile.log"
# warnings, if any, are shown but do not stop the run
if [[ $(wc -l <"$out/$tb.compile.log") -gt 1 ]]; then sed 's/^/iverilog: /' "$out/$tb.compile.log" >&2; fi

limit=300
rc=0
timeout "$limit" vvp -n "$out/$tb.vvp" </dev/null >"$out/$tb.log" 2>&1 || rc=$?
((rc == 124)) && fail "vvp timed out after $limit s (log below)" "$out/$tb.log"
((rc == 0)) || fail "vvp exited with status $rc (log below)" "$out/$tb.log"
tail -n 1 "$out/$tb.log" | grep -Eq "^$figure = [0-9]+\$" ||
    fail "the log's last line is not '$figure = N' (log below)" "$out/$tb.log"
cat "$out/$tb.log"
