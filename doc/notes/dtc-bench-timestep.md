# dtc: bench delays wrong by up to 20 % with a coarse time step

**Seen.** A 4-cycle copy of benches/dtc.sp (codes 0, 85, 170, 255; tt; schematic) gave delays that depended on
the transient's step limit far more than the ps the DTC is judged on:

| .tran step limit, options | delay(0) ps | delay(85) | delay(170) | delay(255) | timepoints |
|---|---|---|---|---|---|
| 100 ps, default trtol (7) | 1083.6 | 3010.7 | 5023.3 | 7148.7 | 1210 |
| 400 ps, default trtol | 1085.6 | 2994.7 | 4908.2 | 6073.4 | 837 |
| 400 ps, reltol = 2e-3 | 1096.7 | 2642.4 | 3721.8 | 2834.0 (not monotonic) | 556 |
| 400 ps, trtol = 3 | 1057.5 | 2761.3 | 4480.7 | 6129.6 | 2538 |
| 40 ps | 1068.6 | 2775.7 | 4492.8 | 6118.3 | 2624 |
| 20 ps | 1056.9 | 2727.1 | 4392.1 | 5998.3 | 5143 |
| 10 ps | 1055.6 | 2699.3 | 4342.7 | 5925.1 | 10192 |
| 400 ps, trtol = 1 | 1056.4 | 2697.1 | 4337.1 | 5917.5 | 5530 |

**Cause.** Each of the 64 stages' edges is ~40 ps; with the default truncation-error tolerance ngspice takes steps
of about an edge, and every stage's timing error adds up along the line (a tap's delay is its 64 predecessors').

**Fix.** The bench runs at a 20 ps step limit (1/1000 of the reference cycle), default trtol. Against 10 ps (and
trtol = 1) it reads 1.2 % long at code 255, nearly in proportion to the code (73 ps over 255 codes, increments 28,
21, 24 ps per 85 codes): a gain error, which the end-point INL removes; what is left, a few ps over 85 codes, is an
error of the INL figure itself. A 10 ps step would double the CPU (see dtc-bench-cpu.md). Not done: a side-by-side
INL sweep at 10 ps and 20 ps.

**Superseded.** A 20 ps step reads the step 1.5 % long, over the 0.5 % the bench may err by; the bench now runs
`trtol = 1` under a 400 ps ceiling (dtc-bench-timestep-trtol.md).
