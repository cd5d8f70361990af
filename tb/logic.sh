#!/bin/bash
# The logic bench (command bench `logic`, no_corners, in signoff/heitrim.toml):
#   1. tb/tb_trim.sv: the trim controller (rtl/trim_ctrl.sv) around the
#      channel named in tb/channel.f, one search for each offset of its
#      list, held to the channel's own optimum within one code: prints a
#      line a case and `failures = N`;
#   2. tb/tb_reset.sv, the reset test in Icarus, twice: on the RTL, and on
#      the netlist that Yosys maps to the kit's sky130_fd_sc_hd cells (the
#      kit's functional cell models, unit delays); prints `reset_x = N`, the
#      output bits read X or Z in both runs together.
# The gate netlist is made here (Yosys, typical Liberty), not taken from
# the flow bench: benches share no results. It is the mapped netlist before
# placement (no hold buffers, no clock tree).
# Icarus Verilog (iverilog -g2012, vvp), Yosys. Works in $SIGNOFF_DIR
# (build/logic outside signoff). Exits non-zero when a compile, synthesis or
# run fails or a summary line is missing; signoff judges the figures.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
WORK=${SIGNOFF_DIR:-$ROOT/build/logic}
mkdir -p "$WORK"
export TMPDIR=/tmp
: "${PDK_ROOT:?PDK_ROOT is not set}"
HD=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
LIB=$HD/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

die() { echo "logic: $1"; [ -n "${2:-}" ] && [ -f "$2" ] && tail -n 20 "$2" | sed 's/^/  | /'; exit 1; }

# ---- 1. the search around the channel ------------------------------------
echo "logic: channel for the bench: $(grep -v '^#' tb/channel.f | tr '\n' ' ')"
iverilog -g2012 -o "$WORK/tb_trim.vvp" -f tb/channel.f rtl/trim_ctrl.sv tb/tb_trim.sv \
    > "$WORK/tb_trim.build.log" 2>&1 || die "tb_trim did not compile" "$WORK/tb_trim.build.log"
vvp -n "$WORK/tb_trim.vvp" > "$WORK/tb_trim.log" 2>&1 || die "tb_trim's run failed" "$WORK/tb_trim.log"
grep -v '\$finish called' "$WORK/tb_trim.log"
grep -q '^failures = [0-9][0-9]*$' "$WORK/tb_trim.log" || die "tb_trim printed no failures line"

# ---- 2. the reset test: RTL, then the mapped netlist ---------------------
iverilog -g2012 -o "$WORK/tb_reset.vvp" rtl/trim_ctrl.sv tb/tb_reset.sv \
    > "$WORK/tb_reset.build.log" 2>&1 || die "tb_reset did not compile" "$WORK/tb_reset.build.log"
vvp -n "$WORK/tb_reset.vvp" > "$WORK/tb_reset.log" 2>&1 || die "tb_reset's run failed" "$WORK/tb_reset.log"

yosys -q -l "$WORK/gates.yosys.log" -p "read_verilog -sv rtl/trim_ctrl.sv; synth -top trim_ctrl; \
    dfflibmap -liberty $LIB; abc -liberty $LIB; opt_clean; \
    hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
    write_verilog -noattr $WORK/trim_ctrl_gates.v" > /dev/null 2>&1 \
    || die "Yosys did not map rtl/trim_ctrl.sv" "$WORK/gates.yosys.log"
ncell=$(grep -c '^ *sky130_fd_sc_hd__' "$WORK/trim_ctrl_gates.v" || true)
[ "$ncell" -gt 0 ] || die "the mapped netlist holds no kit cell"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$WORK/tb_reset_gates.vvp" \
    "$HD/verilog/primitives.v" "$HD/verilog/sky130_fd_sc_hd.v" \
    "$WORK/trim_ctrl_gates.v" tb/tb_reset.sv \
    > "$WORK/tb_reset_gates.build.log" 2>&1 || die "the gate-level reset test did not compile" "$WORK/tb_reset_gates.build.log"
vvp -n "$WORK/tb_reset_gates.vvp" > "$WORK/tb_reset_gates.log" 2>&1 \
    || die "the gate-level reset test's run failed" "$WORK/tb_reset_gates.log"

total=0
for run in tb_reset tb_reset_gates; do
    log=$WORK/$run.log
    n=$(sed -n 's/^reset_x = \([0-9][0-9]*\)$/\1/p' "$log")
    r=$(sed -n 's/^reads: \([0-9][0-9]*\)$/\1/p' "$log")
    [ -n "$n" ] && [ -n "$r" ] || die "$run printed no reset_x or reads line" "$log"
    grep '^X/Z' "$log" | sed "s/^/$run: /" || true
    case $run in tb_reset) what="RTL";; *) what="netlist mapped to sky130_fd_sc_hd ($ncell cells)";; esac
    echo "logic: reset test on the $what: $n output bits X or Z in $r reads"
    total=$((total + n))
done
echo "reset_x = $total"
