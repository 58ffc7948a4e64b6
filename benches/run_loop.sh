#!/usr/bin/env bash
# ==============================================================================================================
# run_loop.sh: the main job, `make loop`: the closed loop on transistors at one corner through `signoff sim`,
# its progress shown while it runs, its figures printed, its lock-transient plot drawn
# ==============================================================================================================
# usage: benches/run_loop.sh CORNER PNG
# A missed row is reported as its figure (signoff sim exits non-zero on it); a loop bench that did not run to its
# figures, or a plot that was not drawn, fails.
set -u
corner=${1:-tt}
png=${2:-doc/img/lock_transient.png}
out=build/loop-$corner
dir=$out/spec/loop/$corner
python=${PYTHON:-python3}

# ---- run, with the bench's own progress lines (each simulation's start, end and CPU) as they come
echo "make loop: the loop bench at $corner; signoff's output in $out.sim.txt, the bench's log in $dir/command.log"
signoff sim signoff/pll.toml loop --corner "$corner" -j 2 --out "$out" > "$out.sim.txt" 2>&1 &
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
