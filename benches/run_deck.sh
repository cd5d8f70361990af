#!/usr/bin/env bash
# Runs one ngspice deck body under signoff's command-bench environment.
#
#   bash benches/run_deck.sh BODY.sp [NAME] [strict]
#
# The body is a deck without title or models: this script writes
# $SIGNOFF_DIR/NAME.sp = title + $SIGNOFF_HEADER + $SIGNOFF_NETLIST + body,
# with the text $ROOT replaced by the project's absolute path (the same
# convention as signoff's plain decks), runs ngspice in batch on one thread
# (signoff's start-up file sets num_threads), and prints the lines of the
# run's output that hold a figure ("name = number") or start with "note:".
# It exits non-zero when the body or the environment is missing, when
# ngspice fails, or when its log holds an error word; with "strict" also
# when an operating point came from ngspice's transient fallback
# ("Transient op started": its values are no solution; the shared design
# review, L1), for bodies whose figures are operating points.
set -euo pipefail
body=${1:?usage: run_deck.sh BODY.sp [NAME]}
name=${2:-$(basename "$body" .sp)}
strict=${3:-}
[ -z "$strict" ] || [ "$strict" = strict ] || { echo "run_deck: third argument must be 'strict', not '$strict'" >&2; exit 2; }
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set: run under signoff}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
[ -f "$body" ] || { echo "run_deck: no deck body $body" >&2; exit 2; }
[ -f "$SIGNOFF_HEADER" ] || { echo "run_deck: no header $SIGNOFF_HEADER" >&2; exit 2; }
[ -f "$SIGNOFF_NETLIST" ] || { echo "run_deck: no netlist $SIGNOFF_NETLIST" >&2; exit 2; }
root=$(pwd)
deck="$SIGNOFF_DIR/$name.sp"
log="$SIGNOFF_DIR/$name.log"
{
  echo "* $name at ${SIGNOFF_CORNER:-unknown corner}, written by benches/run_deck.sh"
  cat "$SIGNOFF_HEADER"
  cat "$SIGNOFF_NETLIST"
  sed "s|\$ROOT|$root|g" "$body"
} > "$deck"
rc=0
( cd "$SIGNOFF_DIR" && ngspice -b "$deck" ) > "$log" 2>&1 || rc=$?
if [ "$rc" -ne 0 ] || grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|could not find a valid modelname|no such vector' "$log"; then
  echo "run_deck: ngspice failed on $name (exit $rc); see $log" >&2
  grep -E '^(Error|ERROR)|Timestep too small|aborted|modelname|no such vector' "$log" | head -n 5 | sed 's/^/run_deck: /' >&2
  exit 1
fi
if [ "$strict" = strict ] && grep -q 'Transient op started' "$log"; then
  echo "run_deck: $name took an operating point from ngspice's transient fallback; see $log" >&2
  exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$|^note:' "$log" || true
