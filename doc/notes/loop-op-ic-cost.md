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

**Not done.** No whole loop bench was run on the change before CI; the loop decks' figures depend on the
operating point only through the values, which are unchanged at the printed precision.
