# loop: the rebuilt DCO moves 140 ppm in the first 150 ns after its snapshot, from the DAC's drains

**Seen.** On the rebuilt cells at fast, the loop bench's pilot read the DCO drifting −57.3 ppm a cycle at its
held code (runs/loop-rebuilt-port-fast.txt). The loop there misses lock (117.1 ppm) and one correction sign. The
same happens with the DCO deck alone. A copy of the bench's near-code deck (cal_dco_near0 of the clean-clone CI of
commit 78420f2, loop/fast) was run at the snapshot's own code, 140, for 310 ns, started from the snapshot by `.ic`
(build/drift-exp/dcolong.sp, 2026-12-21, schematic). Its frequency over successive 20-period windows from the
restart:

| window (CKV rises) | 5 to 25 | 45 to 65 | 90 to 110 | 140 to 160 | 200 to 220 | 250 to 270 |
|---|---|---|---|---|---|---|
| frequency | 901.028 MHz | 900.939 | 900.901 | 900.889 | 900.897 | 900.897 |

So the DCO falls about 140 ppm over the first ~150 ns and then holds within 1 ppm.

**Cause, as far as measured.** The same deck was rerun for 200 ns with every node saved (build/drift-exp/dcoall.sp).
Its nodes' means over 20-period windows show the following:
- The fine DAC's unit drains d0..d7 start 70 to 90 uV off their running level and settle with a time constant of
  about 40 ns. These are the nodes that loopbench.SNAPSHOT_SKIP leaves out of the snapshot, so they start from the
  operating point, which is solved with the ring held at one instant of its cycle.
- With them, VBD (+62 uV), the dump node (−56 uV) and VSN (−74 uV) settle too.
- VBN still rises by about 1.3 uV every 33 ns at 150 ns (about 8 uV in all, about 30 ppm at 3,729 MHz/V).
The skip is there because holding the drains at the snapshot's code fights a deck at another code
(doc/notes/loop-snapshot-code-nodes.md). The loop decks hold the test register's preset code, 137 at fast, not the
snapshot's 140 (logic_block's start-up hold).

**Tried** (copies of the same deck, 2026-12-21, schematic). The drains d0..d7 and the DAC's bit inverters fb0..fb7
were held by `.ic` as well, at their values at the settling run's last instant (cal_dco_settle140.raw: on-unit drains
0.4227 V, off-unit drains 0.4319 V, each inverter at the rail of its bit); build/drift-exp/dcohold140.sp and
dcohold137.sp.

| deck | rises 5 to 25 | 45 to 65 | 90 to 110 | 140 to 160 | 200 to 220 | 250 to 270 |
|---|---|---|---|---|---|---|
| code 140 (the snapshot's), drains held | 900.866 MHz | 900.872 | 900.879 | 900.885 | 900.893 | 900.897 |
| code 137 (the loop's preset at fast), drains held by its bits | 898.577 MHz | 898.598 | 898.610 | 898.610 | 898.662 | 898.687 |

At the snapshot's own code the restart transient falls from −140 ppm to a slow rise of +34 ppm over 250 ns (VBN's,
above). At the loop's code, 3 LSB away, the DCO still rises 122 ppm over those 250 ns. That is a code change's own
slow part, through VBN, the same path as a band change's 130 to 150 ns settling (doc/notes/dco-bandstep-vbn.md;
signoff/pending: dco_bandstep_settle).

**Not fixed here.** The loop decks do not yet hold the DAC's drains by bit, nor settle at the preset's code, and
the VBN path is the cell's. Any of these changes every loop figure, so it needs the loop bench at every corner;
this landing does not carry it. The pending rows lock_corners and correction_sign name this note.
