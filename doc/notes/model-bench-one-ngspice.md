# The model and drift benches ran up to three ngspice at once beside signoff's 8 workers

**Seen.** signoff hands each (bench, corner) run to one of 8 workers on CI's 8 cores. The model bench's block
measurement ran up to three ngspice at once (NGSPICE_AT_ONCE = 3: the ISF pair, the reference path's three
`.noise` decks, the TDC beside the DTC). The drift bench ran its cold and hot band records side by side. Each
such bench took two or three cores against its one worker's share, so CI could run more processes than its cores.

**Cause.** The wall time of the bench had been cut by running its decks side by side (runs/model-bench-wall.txt).
That is right only when the bench has the machine to itself.

**Fix.**
- maaedgepredictclock/blocks.py: NGSPICE_AT_ONCE = 1. The ISF pair runs one deck after the other (the kicked
  run, then its twin), through the same slot count. The reference path's three decks and the DTC and TDC still
  come from two threads, but they wait for the one slot. The ring's start pilots (blk_ringstart0/1) are
  blocks.py's own, as loopbench.kick_setup had them, and they hold the slot too.
- maaedgepredictclock/driftbench.py: the cold band records, then the hot ones.
- tests: the slot count is 1 and a hold of 2 raises. blocks.py calls neither run_ngspice_side_by_side nor
  kick_setup. The drift bench's extremes run one at a time, cold first.

**Cost at slow.** Each run was `/usr/bin/time -v signoff sim signoff/pll.toml model --corner slow -j 1 --out
build/m1/RUN`, schematic. The host carried 6 to 7 other ngspice runs of other workers (load 7.4 to 7.5). A
deck's CPU moves up to 2× with the load (runs/model-bench-wall.txt). The table below gives the runs.

| run | cells | ngspice at once | wall | user CPU | ngspice CPU | blocks wall |
|---|---|---|---|---|---|---|
| slow-r4 (runs/model-bench-wall.txt, before) | committed | 3 | 1:53.5 | 237.8 s | 233 s | 105 s |
| build/m1/model-slow | committed (HEAD b397ec9) | 1 | 10:49.6 | 639.4 s | 627 s | 631 s |
| build/m1/nb-slow | new bias, committed DCO | 1 | 10:21.4 | 611.8 s | 615 s | ~600 s |

In model-slow the deck walls add up to the blocks' wall:
- blk_dtc 187.8 s, blk_dco 167.7 s and blk_refnoise0/1/2 105.2 / 57.0 / 36.8 s;
- then the ISF pair 21.2 + 20.5 s, biassens 12.1 s and the rest under 8 s each.

The model itself took 14.8 s. Its figures equal CI's to the digit: blk_l1m −96.09 dBc/Hz, DTC 24.67 ps, TDC
37.02 ps, jitter 48.67 ps.

The wall is now the sum of the decks, about 10 minutes under this load. The architecture's budget for the bench
is ≤ 10 min of CPU. The CPU itself hardly changes with the count, since the same decks run. It is 2.7× slow-r4's
here because of the load: blk_dtc alone cost 195 s of CPU against 71 s in slow-r4.

## Then: more than one deck only on idle cores

One deck at a time, the coarse-tap fault's three model reruns at CI's end took about 11 and 13 min, two corners at a
time, in the clean-clone CI of commit f884512 (runs/ci-f884512.txt: the faults 1,675 s of its 7,514 s). The bench
now allows up to four decks at once (NGSPICE_AT_ONCE = 4), but a deck beyond its first starts only while fewer than
MACHINE_CORES = 8 ngspice processes run on the machine (counted from /proc): under signoff's eight busy workers it
still runs one deck at a time, and in the faults up to four. tests/test_blocks.py checks the rule with the count
stood in. The model bench at tt with the rule (build/mv-tt, `signoff sim signoff/pll.toml model --corner tt`, beside
one settle calibration) gave the figures of CI's run at tt; it was not run through the whole of CI.

## Then: one deck at a time again

Two benches that look at /proc at once can both start a deck, so "only on idle cores" could still run CI past its 8
cores. The plan now requires each bench to run one ngspice process at a time (design review V21 and V33; pending
budget_ci_processes). NGSPICE_AT_ONCE is back at 1. The machine count, the slots and the threads are gone: blocks.py
runs each deck after the one before it, the DCO's blocks first, then the reference side's. tests/test_blocks.py puts
a stand-in ngspice on PATH that notes whether another ran while it did. It shows that the bench's decks run one
after the other, and that the stand-in does catch two at once. At slow, one deck at a time, the bench cost 867 s of
ngspice CPU and gave the figures of runs/model-m23.txt to the digit (build/mcpu-slow). The CPU cut that followed is
in doc/notes/model-bench-cpu.md.
