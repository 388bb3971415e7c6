#!/usr/bin/env bash
# seq bench: the self-checking frame-sequencer testbench with the kit's cell models in Icarus
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DUSE_POWER_PINS -o "$work/tb_logic.vvp" \
    "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" \
    rtl/seq.sv rtl/phasectl.sv rtl/control.sv rtl/phasegen.sv tests/logic/tb_logic.sv
vvp -n "$work/tb_logic.vvp" > "$work/tb_logic.log"

# both counts must be there, or the run did not finish
for figure in failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$work/tb_logic.log"; then
        echo "seq bench: no '$figure' line in $work/tb_logic.log" >&2
        exit 1
    fi
done
grep -Ev '^(failures|unknown_outputs) = ' "$work/tb_logic.log" | sed 's/=/:/g'
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$work/tb_logic.log"
