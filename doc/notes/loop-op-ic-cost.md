# Loop decks: the snapshot's .ic made every operating-point iteration four times dearer

**Seen.** The fast corner's loop pilot deck (build/lp2-fast, commit 16e2b6b, first-cut cells, schematic) spent
128 s of CPU on its operating point alone (`.tran 5p 10p`, copy outside the tree, `rusage all`): 1,722 iterations
(plain Newton and dynamic gmin stepping failed, true gmin stepping converged), 113 s of it matrix load, 66 ms an
iteration against 15 ms an iteration of the same deck's transient. `perf record` of that run put 52.6 % of the
samples in one loop of ngspice that walks the whole node list and looks up a matrix element for each node.

**Cause.** The deck holds the DCO's snapshot (39 nodes of the DCO and its bias) with `.ic`. During the transient's
operating point ngspice 45 with KLU clears the row of every `.ic` node at every iteration, by a search over every
node of the circuit (about 2,800 here). At tt and slow the operating point converges by plain Newton in about
100 iterations, so this costs seconds there; at fast, where gmin stepping takes over 1,700 iterations, it is most
of the operating point.

**Fix.** The loop decks hold the snapshot with one B-source a node that pulls the node to its snapshot value with
1e3 S at the operating point (time = 0) and carries no current for t > 0 (loopbench.hold_at_op): what `.ic`
does, without the row search. On the same deck the operating point came out the same within 1 uV on every node
(the printed precision), in 40 s of CPU in place of 128 s (1,801 iterations, 25.7 s of matrix load). A test
(tests/test_loopbench.py, hold_at_op) holds an RC node at its snapshot at the operating point and sees it released
with the RC's own time constant. The DCO's calibration decks keep `.ic` (three nodes, no gmin stepping).

**On the rebuilt cells** (the port of commit 9b3fe96's bias and DCO onto this bench, branch
rebuild-port, landed with commit 78420f2; its loop bench at fast, 2026-12-21): the pilot deck holds 100 snapshot nodes. Its operating point alone
(copies outside the tree, `.tran 5p 10p`):

| operating point | CPU | iterations | path |
|---|---|---|---|
| snapshot by `.ic` (as in commit 9b3fe96) | 536 s | 4,380 (118 ms each) | true gmin stepping converges |
| snapshot by hold_at_op | 251 s | 13,335 (15 ms each) | every stepping fails; ngspice's transient operating point converges, twice (the logic's outputs moved after the first) |
| hold_at_op, transient operating point at once (`noopiter gminsteps=0 srcsteps=0`) | 49 s | 2,130 | transient operating point, twice |

The three land on different states of the storage nodes (retime, TDC and counter latches, the DTC's enable flop:
139 nodes differ by more than 1 mV, each a valid state); the analog nodes agree. In the loop bench the second row
failed the pilot: source stepping leaves "singular matrix" warnings in the log, which the bench counts as a failed
run. So the rebuilt cells' operating point at fast was slow because of the `.ic` cost and the failing steps, not
because none exists; this is what kept the rebuilt cells out of the last two landings
(doc/notes/dco-bias-rebuild.md).

**What the whole benches read.** The operating point is unchanged at the printed precision, but the loop benches'
figures moved in their last digits in the clean-clone CI of commit c519ef5 (runs/ci-c519ef5.txt): lock 38.84 /
220.25 / 233.32 ppm against 38.73 / 214.93 / 271.14 with `.ic`, model_agreement 8.78 / 25.12 / 13.70 % against
8.98 / 24.25 / 13.61 %; the same rows are met and unmet. The settle bench's deck holds no snapshot and read the same
to the digit.
