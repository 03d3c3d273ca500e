#!/usr/bin/env bash
# ------------------------------------------------------------------
# run_sequencer.sh : sequencer bench and reset test in Icarus
# ------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:-$root/build/sim/sequencer_bench}
mkdir -p "$work"

sources=("$root/model/domira_model.sv" "$root/rtl/domira_sequencer.sv"
         "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v")

# compile and run
for top in domira_sequencer_tb domira_reset_tb; do
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$top" -o "$work/$top.vvp" \
        "$root/tb/$top.sv" "${sources[@]}" > "$work/$top.compile.log" 2>&1 || {
        cat "$work/$top.compile.log" >&2
        echo "run_sequencer: $top does not compile" >&2
        exit 1
    }
    vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 || {
        cat "$work/$top.log" >&2
        echo "run_sequencer: $top did not finish" >&2
        exit 1
    }
done

# Each figure must be printed exactly once, so a bench that stopped early
# can never read as zero.
status=0
for pair in domira_sequencer_tb:failures domira_reset_tb:unknown_outputs \
            domira_reset_tb:illegal_outputs; do
    top=${pair%%:*}
    figure=${pair#*:}
    lines=$(grep -cE "^$figure = [0-9]+$" "$work/$top.log" || true)
    if [ "$lines" != 1 ]; then
        echo "run_sequencer: $top printed $figure $lines times" >&2
        status=1
        continue
    fi
    grep -v -E "^$figure = " "$work/$top.log" | grep -E '^(sequencer_tb|reset_tb):' >&2 || true
    grep -E "^$figure = " "$work/$top.log"
done
exit $status
