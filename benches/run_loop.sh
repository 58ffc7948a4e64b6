#!/usr/bin/env bash
# ==============================================================================================================
# run_loop.sh: the main job, `make loop`: the closed loop on transistors at one corner through `signoff sim`,
# its progress shown while it runs, its figures printed, its lock-transient plot drawn
# ==============================================================================================================
# usage: benches/run_loop.sh CORNER PNG
#        benches/run_loop.sh open loop|settle CORNER FOLDER   a record with the loop opened (hold bit), not a CI row
# A missed row is reported as its figure (signoff sim exits non-zero on it); a loop bench that did not run to its
# figures, or a plot that was not drawn, fails.
set -u

# ---- the records with the loop opened: the bench's loop_open or settle_open mode on the corner's header and
# netlist from a signoff run folder of that corner (FOLDER, e.g. build/loop-slow/spec/loop/slow), written to
# runs/MODE-open-CORNER.txt with the CPU; such a run must fail its row
if [ "${1:-}" = open ]; then
  mode=${2:?loop or settle}; corner=${3:?corner}; src=${4:?a signoff run folder of the corner}
  case $corner in tt) vdd=1.8; temp=27;; slow) vdd=1.71; temp=125;; fast) vdd=1.89; temp=-40;;
                  *) echo "run_loop.sh: unknown corner $corner"; exit 2;; esac
  [ -f "$src/header.spice" ] && [ -f "$src/cells.spice" ] || { echo "run_loop.sh: no header or netlist in $src"; exit 1; }
  dir=build/$mode-open-$corner
  mkdir -p "$dir"
  SIGNOFF_HEADER=$PWD/$src/header.spice SIGNOFF_NETLIST=$PWD/$src/cells.spice SIGNOFF_DIR=$PWD/$dir \
  SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp \
    /usr/bin/time -f "%U s user, %e s wall" ${PYTHON:-python3} -m maaedgepredictclock.loopbench "${mode}_open" \
    > "$dir/command.log" 2>&1
  rc=$?
  { echo "# recorded by benches/run_loop.sh open $mode $corner on $(date -u +%F) (exit $rc), run folder $dir, schematic"
    cat "$dir/command.log"; } > "runs/$mode-open-$corner.txt"
  exit $rc
fi

corner=${1:-tt}
png=${2:-doc/img/lock_transient.png}
out=build/loop-$corner
dir=$out/spec/loop/$corner
python=${PYTHON:-python3}

# ---- run, with the bench's own progress lines (each simulation's start, end and CPU) as they come
echo "make loop: the loop bench at $corner; signoff's output in $out.sim.txt, the bench's log in $dir/command.log"
signoff sim signoff/pll.toml loop --corner "$corner" -j 1 --out "$out" > "$out.sim.txt" 2>&1 &
pid=$!
while kill -0 "$pid" 2>/dev/null && [ ! -f "$dir/command.log" ]; do sleep 2; done
[ -f "$dir/command.log" ] && tail -n +1 -f --pid="$pid" "$dir/command.log"
wait "$pid"
rc=$?

# ---- figures: the bench's own lines; without them the bench did not run
if ! grep -q '^lock_error_ppm = ' "$dir/command.log" 2>/dev/null; then
  echo "make loop: the loop bench gave no figures (signoff sim exit $rc); see $out.sim.txt and $dir/command.log"
  exit 1
fi
echo "---- signoff sim (exit $rc: non-zero where a row is missed) ----"
cat "$out.sim.txt"
# ---- plot
"$python" -m maaedgepredictclock.plots lock "$dir/loop.raw" "$png" || { echo "make loop: no plot drawn"; exit 1; }
echo "make loop: lock transient drawn in $png (from $dir/loop.raw)"
