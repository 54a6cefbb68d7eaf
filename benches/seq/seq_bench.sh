#!/usr/bin/env bash
# ==============================================================================================
# seq_bench.sh           sequencer benches in Icarus, RTL and gate level
# ==============================================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

# Options
out="${SIGNOFF_DIR:-build/seq_bench}"
n_rst=2
while [ $# -gt 0 ]; do
  case "$1" in
    --out)   out="$2"; shift 2 ;;
    --n-rst) n_rst="$2"; shift 2 ;;     # the model's count, for trial builds
    *)       echo "seq_bench: unknown option $1" >&2; exit 2 ;;
  esac
done
mkdir -p "$out"

PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
for f in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -s "$f" ] || { echo "seq_bench: $f is missing" >&2; exit 1; }
done
for t in iverilog vvp make; do
  command -v "$t" >/dev/null || { echo "seq_bench: $t is missing" >&2; exit 1; }
done

# Gate-level netlist
make -s seq PDK_ROOT="$PDK_ROOT" > "$out/make_seq.log" 2>&1 \
  || { cat "$out/make_seq.log" >&2; echo "seq_bench: make seq failed" >&2; exit 1; }

# ==============================================================================================
# Compile
# ==============================================================================================
# The kit's functional cell models, each flop with a 1 ns unit delay.
rtl=(rtl/kazeli_seq.sv)
gate=(-DFUNCTIONAL -DUNIT_DELAY=#1 "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" build/seq/kazeli_seq.v)

compile() {
  local name="$1"; shift
  if ! iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    echo "seq_bench: compiling $name failed" >&2
    exit 1
  fi
}

compile cycle_rtl  -Pkazeli_seq_tb.N_RST="$n_rst" benches/seq/kazeli_seq_tb.sv "${rtl[@]}"
compile cycle_gate -Pkazeli_seq_tb.N_RST="$n_rst" benches/seq/kazeli_seq_tb.sv "${gate[@]}"
compile reset_rtl  -Pkazeli_seq_reset_tb.N_RST="$n_rst" benches/seq/kazeli_seq_reset_tb.sv "${rtl[@]}"
compile reset_gate -Pkazeli_seq_reset_tb.N_RST="$n_rst" benches/seq/kazeli_seq_reset_tb.sv "${gate[@]}"

# ==============================================================================================
# Run
# ==============================================================================================
# A run counts only if it reached $finish and printed each figure once.
figure() {
  local name="$1" log="$2" lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [ "$(printf '%s\n' "$lines" | grep -c .)" != 1 ]; then
    echo "seq_bench: $log has no single line '$name = N'" >&2
    exit 1
  fi
  echo "${lines##* = }"
}

run() {
  local name="$1" binary="$2"; shift 2
  if ! vvp -n "$out/$binary.vvp" "$@" > "$out/$name.log" 2>&1; then
    cat "$out/$name.log" >&2
    echo "seq_bench: $name did not run" >&2
    exit 1
  fi
  grep -q '\$finish called' "$out/$name.log" \
    || { echo "seq_bench: $name ended before \$finish" >&2; exit 1; }
  local checks
  checks=$(figure checks "$out/$name.log")
  [ "$checks" -gt 0 ] || { echo "seq_bench: $name made no check" >&2; exit 1; }
}

failures=0
unknowns=0

# cycle by cycle against the reference model
for level in rtl gate; do
  run "cycle_$level" "cycle_$level" +trace
  f=$(figure failures "$out/cycle_$level.log")
  failures=$((failures + f))
  grep -v '^trace' "$out/cycle_$level.log" | grep -E '^(sequence|READY rose|mismatch)' \
    | sed "s/^/cycle bench, $level: /" || true
  echo "cycle bench, $level: $(figure checks "$out/cycle_$level.log") checks, $f mismatches"
done

# a reset run's unknowns and failures, added to the totals and reported
tally() {
  local name="$1" label="$2" u f
  u=$(figure unknowns "$out/$name.log")
  f=$(figure failures "$out/$name.log")
  unknowns=$((unknowns + u))
  failures=$((failures + f))
  grep -E '^(unknown at|wrong at|not ready)' "$out/$name.log" | sed "s/^/reset test, $label: /" || true
  echo "reset test, $label: $(figure checks "$out/$name.log") checks, $u unknown, $f wrong"
}

# power-up with the clock stopped low, high and unknown, then a clocked run
for level in rtl gate; do
  for clk in 0 1 x; do
    run "reset_${level}_clk$clk" "reset_$level" "+clk=$clk"
    tally "reset_${level}_clk$clk" "$level, CLK $clk while stopped"
  done
done

# power-up with the clock running and EN low for two edges, then the sequence edge by edge
for level in rtl gate; do
  run "reset_${level}_running" "reset_$level" +power=running
  tally "reset_${level}_running" "$level, clock running, EN low for two edges"
done

# Power-up with EN already high: outside the macro's conditions (EN is its reset), so its
# unknown outputs are printed apart and gate nothing.
for level in rtl gate; do
  name="reset_${level}_en_high"
  run "$name" "reset_$level" +power=en_high
  grep -E '^(edges 1 to|first known sequence)' "$out/$name.log" | sed "s/^/reset test, $level, EN high from power-up: /" || true
  echo "unknowns_en_high_$level = $(figure unknowns_en_high "$out/$name.log")"
done

echo "failures = $failures"
echo "unknowns = $unknowns"
