# CI: over its 60 (now 80) minutes on 8 cores, nine recorded attempts

**Limit.** CI must finish in 60 minutes on 8 cores (the plan's section 7); a submission whose
CI passes 120 minutes does not land.

**Attempts.**
1. The first loop's CI: 6,688 s with the settling run left out (design review V1).
2. CI of commit 9c2c366 (runs/ci-9c2c366.txt): 4,832 s (80.5 min), 503 CPU-min, every bench in. The loop and
   settle benches started 11 to 14 min in and took 45 to 57 min of wall each; the faults ran after every bench
   (two runs at a time each) and took 10.3 min, the coarse-tap fault's model reruns setting it.
3. CI of commit 0b78142 (runs/ci-0b78142.txt): 4,826 s (80.4 min; 518 CPU-min), exit 0, SIGNOFF OPEN. The loop and settle benches started 13.8 to 16.4 min in (11 to 14 before: the model bench's three decks at a time beside the dco and dtc runs slowed the start, dco 2.7 to 4.6 min and the dtc samples about 10 min of wall against 8.5) and took 44 to 56 min of wall; the faults took 439 s (619 s before), the model bench's decks side by side shortening the coarse-tap fault's reruns. Levers of this attempt: the model bench's
   reference-path `.noise` in three decks side by side and the TDC beside the DTC transient (the same figures to the
   digit; about 50 s less wall a corner, runs/model-bench-wall.txt); the settling run's behavioural counter levers
   (none kept, runs/settle-count-fit.txt); an analog behavioural oscillator (rejected: CKV's edges unresolved,
   runs/settle-analog-beh.txt); a shorter settling run from the better start (not possible: the phase drifts for
   about 18 cycles, runs/settle-better-start.txt). Added: the drift bench (about 2 min at tt) and the filter
   resistors' noise decks in the model bench.

4. The clean-clone CI of commit d67bd9b (runs/ci-d67bd9b.txt, not finished when the session ended): the lock lists
   the closed-loop rows first, so the loop and settle benches started with CI's first workers, and every command
   bench ran one ngspice at a time (8 ngspice at every look). The loop benches reached their main runs only 48 min in
   (calibration, two pilots and a second settling run in turn), and the two main runs, in turn, take about 58 min a
   corner (1,600 to 1,800 s each in CI of 0b78142), which puts CI past 120 minutes. The commit after it runs the two
   main runs side by side again (up to 11 processes for about 30 min; pending: budget_ci_processes); its CI was not
   run here. The one-pilot bench of the rebuilt cells, which would have cut about 15 min a corner, did not land with
   them (doc/notes/dco-bias-rebuild.md).

5. The submission of commit 71c4b8a (the two main runs side by side again, everything else one ngspice at a time)
   did not finish within CI's 7,200 s where it was to land; what it printed ends in the faults, after the spec
   group. This change (commits eb281ef, 16e2b6b and after) cuts: one pilot (no second 3 us settling run and second
   pilot: about 18 min of wall a loop corner; runs/loop-one-pilot.txt), pytest on the 8 cores (pytest-xdist: 163 s
   to about 45 s before signoff starts), and the bench time-outs raised to 150 min for the loop and settle benches.
   V17's step runs (14 + 14 cycles for 12 + 11) add about 17 % to the loop's main runs. The design runs of this
   change ran on a slower machine than CI of 0b78142 had: the settling run's cycle cost 80 s of CPU idle and 117 to
   133 s beside 6 to 9 other simulations, against 69 s in CI of 0b78142, and the settle bench took 84 and 94 min of
   wall at tt and fast, the loop bench 60 to 85 min. At those rates the whole of CI is about 800 CPU-minutes, so
   about 100 minutes on 8 cores whatever the order. Its clean-clone CI (runs/ci-f884512.txt) took 7,514 s: the spec
   group 5,769 s (the settling run at fast its last bench, about 95 min) and the faults 1,675 s, the coarse-tap
   fault's three model reruns two at a time and one ngspice at a time each (about 11 and 13 min). The commit after
   it (not run through the whole of CI here) lets the model bench run up to four decks at once while fewer than
   eight ngspice run on the machine (so in the faults, and not under signoff's busy workers; its figures at tt equal
   CI's, build/mv-tt), and runs the loop and settle benches' DTC calibration beside their DCO calibration again, as
   in CI of 0b78142 (the settling run's calibration and pilot figures at slow equal CI's, build/sv-slow, stopped after its pilot): about 11 and 3 min
   less, about 110 min by that run's times.

6. The landing of commit 3af9cc6's change (its CI passed there in 6,824 s, still over 60 minutes). This change
   (commit c519ef5) holds the loop decks' DCO snapshot by B-sources at the operating point in place of `.ic`, whose
   row search made each operating-point iteration four times dearer (doc/notes/loop-op-ic-cost.md): at fast the
   pilot's operating point fell from 128 s to 40 s of CPU, about 4.5 min of CPU a CI over the three fast decks, so a
   small lever. Its clean-clone CI (runs/ci-c519ef5.txt) exited 0 with SIGNOFF OPEN in 7,949 s (826 CPU-min), but it
   ran beside a loop bench of the rebuilt cells' port for its first 118 min (8,134 s of CPU; up to 13 ngspice on the 8
   cores), so its time does not measure the landing's: the spec group took 7,105 s (5,769 s in CI of f884512), the
   faults 739 s (1,675 s there; the model bench's decks side by side in the faults' reruns, commit 3af9cc6). The loop
   figures moved by the operating point's change in the last digits (lock 38.84 / 220.25 / 233.32 ppm against
   38.73 / 214.93 / 271.14; the same rows met and unmet); the settle, dtc, dco, model and drift figures are the same to
   the digit as CI of f884512's.

7. The rebuilt bias and DCO landed (commit 78420f2, the port merged). Its clean-clone CI (runs/ci-78420f2.txt) ran
   with three model bench design runs beside it for its first 25 min. The loop bench took 6,705 / 5,843 / 7,819 s of
   ngspice CPU and the settle bench 4,717 / 4,224 / 5,204 s, about what the first-cut cells took (6,670 / 5,706 /
   7,434 and 4,853 / 4,365 / 5,232 s in CI of c519ef5). The spec group took 6,654 s. The commit after it shares the
   loop and settle benches' calibration decks (cal_dtc, cal_dco_coarse, cal_dco_fine, cal_dco_pilot0/1). They
   are the same decks at a corner: in CI of 78420f2 they cost 439 to 550 s of CPU a settle bench, about 24 CPU-min
   over the three corners, and up to six more processes at CI's start. The first bench to reach one runs it; the
   other waits on its lock and takes its files (loopbench.deck_key: the deck with its included files' contents).

8. The clean-clone CI of commit 9faca73 (runs/ci-9faca73.txt), with the share working: every settle bench took its
   five shared decks from the loop bench of its corner or gave them to it, so at most 8 ngspice ran at CI's start.
   It exited 2 in 7,932 s (54,032 s of CPU), mostly alone on the machine (two dco bench runs beside it from 7 to 27 min
   in): the spec group OPEN in 6,776 s with every failing row pending, and the faults in 1,046 s, failed only by the
   bias start-up fault at fast (the dco bench's division, fixed in the next commit, doc/notes/dco-bench-fault-divide.md).
   That is over the 120-minute landing limit on this machine. The previous landing took 6,458 s where it landed against
   7,949 s here for the same code beside a loop bench; the rebuilt cells' model bench (749 to 1,045 s of ngspice) and
   dco bench (912 s at fast) cost more than the first cut's, the model's reruns set the faults' tail, and the loop
   bench at fast (108 min of wall, 7,982 s of ngspice) sets the spec group.

9. The change of commit c802f36 (design review V24, V33, V35): the loop bench in 19 full-deck cycles (a 2-cycle pilot, one 17-cycle
   main run; doc/notes/loop-cycle-budget.md), every bench one ngspice at a time, nothing shared between benches, the
   faults on short rows (bias_start_vbn, spur_slow), the model bench 650 to 868 s. Its clean-clone CI
   (runs/ci-c802f36.txt) ran alone on the machine: exit 0, SIGNOFF OPEN, 5,527 s (92.1 min) and 37,065 s of CPU, against 7,932 s and
   54,031 s for commit 9faca73. The spec group took 4,839 s and the faults 581 s (three reruns: the bias start-up
   fault's seconds a corner, the LMS-sign fault's logic bench, the coarse-tap fault's one model bench at slow). The
   six long benches (loop 3,264 to 4,378 s, settle 3,761 to 4,627 s of ngspice, one ngspice each) took six of the
   eight workers for 55 to 77 min; the other two ran the logic, then the DTC's eight mismatch samples and three plain
   runs (about 10 min of wall a sample), so the model benches started only 60 min in and the dco bench at fast
   (about 15 min) ended the spec group at 80.6 min. Still over the plan's 80 minutes and 36,000 s: the levers left
   are the DTC's samples (8 x 10 min on the two free workers), the settle bench's cycles (about 90 to 115 s each, over
   its 4,000 s at tt and fast) and the dco bench's supply-ramp start at fast (582 s, doc/notes/dco-bench-cpu-fast-ramp.md).

10. The change of commit 453cb9d: the loop bench's main run one cycle shorter (16 cycles, 18 with the pilot;
   its figures the 17-cycle run's first 16), the coarse band sweep of every loop and settle bench at bands 0, 4
   and 8 in place of nine bands (the same choice at every corner), and a lever tried and not taken: ngspice's
   minbreak on the settle deck, 4 % at most (runs/settle-minbreak.txt). At CI of c802f36's cost a point that is
   about 1,000 s of CPU and 3 to 4 min of the loop and settle benches' wall. Its clean-clone CI (runs/ci-453cb9d.txt)
   ran alone on the machine: exit 0, SIGNOFF OPEN, 5,864 s (97.7 min) and 39,133 s of CPU, more than c802f36's,
   because the same decks cost more a point there: the settle bench's main run had the same accepted points at
   every corner and took 9.4 to 14.4 % more CPU, the DTC's samples 13.8 to 17.2 min of wall against 12.0 to 14.0.
   The model bench (633 / 677 / 814 s) and the drift bench (363 s) cost no more. The spec group took 5,000 s and
   the faults 779 s. The settle bench at fast (4,950 s of ngspice) ended 82.9 min in, and the dco bench at fast,
   started 72.5 min in, ended the spec group at 83.3 min.

11. The change of commit 081c736 (the DTC drawn, issue of the drawn DTC): no new lever. Measured first: ngspice's
   netlist set-up with the kit's models grows with the square of the FETs without `ngbehavior=hsa` (a row of 100,
   400 and 1,600 kit nfets: 0.9, 5.4 and 65 s of subcircuit expansion; 1.4 and 3.7 s with it), but signoff's own
   .spiceinit and the benches' (loopbench.py) already set it, so the DTC bench's runs spend seconds there, not
   minutes. Its clean-clone CI (runs/ci-081c736.txt) ran alone on the machine: exit 0, signoff/dtc.toml SIGNOFF PASS
   in about 5 min, then signoff/pll.toml SIGNOFF OPEN with its spec group in 4,767 s and faults in 520 s; 5,629 s
   (93.8 min) and 37,226 s of CPU. The same decks cost less a point than in CI of commit 453cb9d (loop 3,911 / 3,169 /
   4,191 s, settle 4,239 / 3,790 / 4,653 s, model 596 / 538 / 748 s): the run-to-run spread of this machine, not a
   change of the benches. The drawn DTC's own configuration adds about 5 min of wall and some 700 s of CPU.

12. The change of commit c93e260 (the count path bench and the counter stepping on the CKV fall): no lever, one bench
   more. Its clean-clone CI (runs/ci-c93e260.txt) ran alone on the machine: exit 0 in 5,006 s (83.4 min) and
   32,381 s of user CPU, the pll spec group 4,164 s and its faults 373 s. That machine ran unchanged decks about 20 %
   slower than the one of the CI of commit 6fc6edc (signoff/dtc.toml's spec 201 s against 168 s; 3,586 s in all
   there). The count path bench's five runs, the last rows of signoff/pll.toml, started when the loop and settle
   benches ended (about 22:07, an hour in) and took 262 to 799 s of wall; the one at fast made its top-of-band-0 run
   twice, since the short run's period left the first attempt's phases with a gap of 0.728 of a period.

**Cause.** The two long benches cost 60 to 110 s of CPU a reference cycle under CI's load (every one of ~1,500 to
2,000 devices evaluated at 1,100 to 1,200 time points a cycle, trtol = 1 forced by the XSPICE parts, which the DTC's
and TDC's timing needs); signoff starts them after the dco, model and dtc benches (the order of the locked rows),
and the faults after all benches.

**Still open.** A loop or settle cycle that costs less: fewer devices evaluated while the DTC is quiet (a method
change not yet made). The settling run cannot be shorter from 300 ppm off: its 16-cycle window reads 221.8 ppm at
rise 7 at tt and reaches 56.4 ppm only at rise 19 (runs/settle-preset-off.txt). The rows
budget_cpu_loop, budget_cpu_settle and budget_cpu_dtc stand in signoff/pending with their figures. The model bench's
three ngspice runs at a time (blocks.NGSPICE_AT_ONCE) cost the start of CI about what they save in the faults when
the eight cores are full (the loops began about 3 min later, the faults took 3 min less). It later took more than one
only while the machine had idle cores. It now runs one at a time again (V21, V33), and its decks were cut to fit
900 s a corner (doc/notes/model-bench-cpu.md).
