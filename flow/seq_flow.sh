#!/usr/bin/env bash
# seq_flow: the sequencer (rtl/reetia_seq.sv, default parameters) through the kit's stock OpenROAD flow
# ($FLOW_HOME, platform ihp-sg13g2, settings in flow/config.mk), then sign-off timing of the routed design at the
# slow and at the fast corner, one Liberty loaded at a time (flow/seq_sta.tcl). Prints, as "name = number":
#   route_violations       detailed routing's DRC count after the final route
#   setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
#                          worst slack of the routed design (registers, ports, recovery and removal, and the clock
#                          gate's own checks), 5% derate, parasitics extracted from the routed design
#   gating_setup_slack_slow_ns, gating_hold_slack_slow_ns, ... _fast_ns   the clock gate's checks alone
#   derate_pct             the derate that the timer applied (its own write_sdc, cells and nets, early and late)
# Every figure is parsed from the tools' reports by flow/seq_figures.py; a failed step, a missing report or an
# unparsed line stops it with a non-zero exit and no figure. Run from the project's root (signoff's command bench
# seq_flow, or by hand); the flow works in $SIGNOFF_DIR/seq_flow under signoff, else in build/seq_flow.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
[[ -n "${FLOW_HOME:-}" ]] || { echo "seq_flow: FLOW_HOME is not set (the Makefile sets it; make test runs this)" >&2; exit 1; }
export FLOW_HOME
WORK="${SIGNOFF_DIR:-$ROOT/build}/seq_flow"
PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2"

for tool in yosys openroad klayout python3; do
    command -v "$tool" >/dev/null 2>&1 || { echo "seq_flow: $tool is not on PATH" >&2; exit 1; }
done
[[ -f "$FLOW_HOME/Makefile" && -d "$PLATFORM_DIR" ]] \
    || { echo "seq_flow: FLOW_HOME ($FLOW_HOME) holds no flow with the ihp-sg13g2 platform" >&2; exit 1; }

rm -rf "$WORK"
mkdir -p "$WORK"
start=$(date +%s)

# 1. The flow's clock gate equals the RTL's: gclk = clk | ~enable, proven by Yosys on the kit cell's Liberty function.
cat > "$WORK/cg_equiv.ys" <<YS
read_slang --top reetia_seq_cg $ROOT/rtl/reetia_seq_cg.sv
rename reetia_seq_cg gold
design -stash gold
read_liberty -ignore_miss_func $PLATFORM_DIR/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_slang --top reetia_seq_cg $ROOT/flow/reetia_seq_cg_or2.sv
hierarchy -top reetia_seq_cg
flatten
rename reetia_seq_cg gate
design -copy-from gold -as gold gold
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_status -assert
YS
yosys -q -l "$WORK/cg_equiv.log" -s "$WORK/cg_equiv.ys" >/dev/null 2>&1 \
    || { tail -20 "$WORK/cg_equiv.log" >&2; echo "seq_flow: the flow's clock gate is not proven equal to the RTL's" >&2; exit 1; }

# 2. The stock flow, synthesis to the final GDS, in the work folder.
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" FLOW_HOME="$FLOW_HOME" \
    >"$WORK/flow.log" 2>&1 </dev/null \
    || { tail -40 "$WORK/flow.log" >&2; echo "seq_flow: the flow failed (log: $WORK/flow.log)" >&2; exit 1; }
RESULTS="$WORK/results/ihp-sg13g2/reetia_seq/base"

# 3. Sign-off timing of the routed design, one corner's Liberty at a time.
for corner in slow fast; do
    case $corner in
        slow) lib="$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) lib="$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    mkdir -p "$WORK/sta_$corner"
    SEQ_LIB="$lib" SEQ_ODB="$RESULTS/6_final.odb" SEQ_SPEF="$RESULTS/6_final.spef" SEQ_SDC="$ROOT/flow/constraint.sdc" \
    SEQ_OUT="$WORK/sta_$corner" openroad -no_init -threads 1 -exit "$ROOT/flow/seq_sta.tcl" \
        >"$WORK/sta_$corner/openroad.log" 2>&1 </dev/null \
        || { tail -20 "$WORK/sta_$corner/openroad.log" >&2; echo "seq_flow: timing at $corner failed" >&2; exit 1; }
done

# 4. The figures, from the reports.
figures=$(python3 "$ROOT/flow/seq_figures.py" "$WORK") || { echo "seq_flow: reports not read" >&2; exit 1; }
echo "seq_flow: flow and timing took $(( $(date +%s) - start )) s (work folder $WORK)"
echo "$figures"
