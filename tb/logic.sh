#!/bin/bash
# The logic bench (command bench `logic`, no_corners, in signoff/heitrim.toml):
#   1. tb/tb_trim.sv: the trim controller (rtl/trim_ctrl.sv) around the
#      channel named in tb/channel.f, one search for each offset of its
#      list, held to the channel's own optimum within one code: prints a
#      line a case and `failures = N`;
#   2. tb/tb_reset.sv: the reset test in Icarus: prints `reset_x = N`.
# Icarus Verilog (iverilog -g2012, vvp). Works in $SIGNOFF_DIR (build/logic
# outside signoff). Exits non-zero when a compile or a run fails or a
# summary line is missing; the figures themselves are judged by signoff.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
WORK=${SIGNOFF_DIR:-$ROOT/build/logic}
mkdir -p "$WORK"

echo "logic: channel for the bench: $(grep -v '^#' tb/channel.f | tr '\n' ' ')"
iverilog -g2012 -o "$WORK/tb_trim.vvp" -f tb/channel.f rtl/trim_ctrl.sv tb/tb_trim.sv \
    > "$WORK/tb_trim.build.log" 2>&1 \
    || { echo "logic: tb_trim did not compile"; sed 's/^/  | /' "$WORK/tb_trim.build.log"; exit 1; }
iverilog -g2012 -o "$WORK/tb_reset.vvp" rtl/trim_ctrl.sv tb/tb_reset.sv \
    > "$WORK/tb_reset.build.log" 2>&1 \
    || { echo "logic: tb_reset did not compile"; sed 's/^/  | /' "$WORK/tb_reset.build.log"; exit 1; }

vvp -n "$WORK/tb_trim.vvp" > "$WORK/tb_trim.log" 2>&1 || { echo "logic: tb_trim's run failed"; tail -n 20 "$WORK/tb_trim.log"; exit 1; }
grep -v '\$finish called' "$WORK/tb_trim.log"
grep -q '^failures = [0-9][0-9]*$' "$WORK/tb_trim.log" || { echo "logic: tb_trim printed no failures line"; exit 1; }

vvp -n "$WORK/tb_reset.vvp" > "$WORK/tb_reset.log" 2>&1 || { echo "logic: tb_reset's run failed"; tail -n 20 "$WORK/tb_reset.log"; exit 1; }
grep -v '\$finish called' "$WORK/tb_reset.log"
grep -q '^reset_x = [0-9][0-9]*$' "$WORK/tb_reset.log" || { echo "logic: tb_reset printed no reset_x line"; exit 1; }
