# maaedgepredictclock

A fractional-N all-digital PLL for SKY130 at 1.8 V (±5 %, −40 to 125 °C): the general clock generator of a system
on chip, one clock from 450 to 900 MHz in 763 Hz steps (50 MHz / 2^16) from a 50 MHz reference, into a 0.5 pF clock
tree. It has no divider: a counter of oscillator edges gives the integer phase, and **edge prediction** gives the
fraction. A digital-to-time converter (DTC) delays the reference by (1 − PHRF)·K̂ steps, so that the reference lands
beside the predicted oscillator edge, and a clock-gated 8-stage TDC wakes for a short window to measure only the
residue. Sign LMS (a later part) trims K̂ in the background. The technique follows "Edge-prediction DTC and
Clock-gating TDC Design for Ultra Low Power All Digital PLL": section 2-2 (the phase-prediction DTC-assisted snapshot
TDC), section 3-4 (the LMS estimate of the DTC gain) and section 4-3 (clock gating of the TDC).

Leaf cells are xschem schematics (`xschem/`), the levels above them hand-written SPICE (`spice/`), the logic
synthesisable SystemVerilog (`rtl/`), benches plain ngspice decks (`benches/`), measurements and the closed-loop
benches Python (`maaedgepredictclock/`).

## Block diagram

```
 REFIN ─▶ ref_buf ─FREF_P─▶ DTC (64-tap line, two 32:1 TG trees, 4-slice fine segment, code latch) ─FREF_DLY─▶ snap ─CKG─▶ TDC (8 diff stages, SAFF)
            │                  ▲ code[7:0]                                                           │  └─START──┘   │ tdc_q[7:0]
            └─CLK_REF ──▶ logic│                                                                     │               │
 bias ─RC─VBN/VBP─▶ DCO (3-stage starved ring, 5-bit MIM bands, 8-bit current DAC) ─CKV─┬─▶ snap ─STB┘               │
                     ▲ band[4:0] fine[7:0]                                             ├─▶ cnt_tspc (7 b) ─▶ retime ─cnt[6:0], REF_LOST
                     │                                                                  └─▶ out_buf (EN) ─▶ CLKOUT (0.5 pF)
                     └── logic (CLK_REF): phase accumulator + prediction + dither · TDC decode · phase detector
                         (ACQUIRE / TRACK) · PI filter + ΣΔ · test register   [sequencer, band search, DTC calibration,
                         sign LMS, lock detector, APB registers: not built yet]
```

## Results

| row (limit) | figure | run that made it | kind |
|---|---|---|---|
| 450 to 900 MHz covered, quarter-band overlap | f_low 278 / 250 / 405 MHz, f_high 1097 / 1030 / 1425 MHz, overlap 0.589 / 0.327 / 0.746 band (tt / slow / fast) | `dco` bench, design runs at each corner; tt rerun with the current fine DAC (the same figures to the digit printed), slow and fast from the first cut's DAC (the same full-scale current) | schematic |
| DTC range (>= 2222 ps) | 4862 / 6213 / 3936 ps (tt / slow / fast) | `dtc` bench, design runs at each corner | schematic |
| DTC step at slow (<= 40 ps) | 24.66 ps at slow (19.29 at tt, 15.62 at fast) | `dtc` bench | schematic |
| DTC INL at slow, 8 seeds (<= 15 ps) | not met: 68.8 to 92.2 ps over the 8 fixed-seed samples (CI's run of commit e9de086), 72.0 ps for sample 1 in a design run; 2.0 ps without mismatch; each tap's own select path carries tens of ps of mismatch (doc/notes/dtc-inl-mismatch.md) | `dtc` bench at slow with mismatch | schematic |
| lock at tt (<= 100 ppm) | not met: 160.6 ppm at tt, 600.3 ppm at slow (sixth run; 1,137 and 1,626 ppm in the fourth, 5,929 at tt in the third); phase error 0.032 UI rms at tt | `loop` bench, runs/loop-sixth-try.txt | schematic |
| counted edges (0 errors) | 0 errors in 22 strobes at tt and at slow | `loop` bench, runs/loop-sixth-try.txt | schematic |
| correction sign (0 wrong cycles) | 0 of 6 cycles wrong at tt; not met at slow, 1 of 6 (sixth run); fast not finished in a design run | `loop` bench, runs/loop-sixth-try.txt | schematic |
| power at tt, 900 MHz (<= 22 mW) | 4.94 mW at tt (4.57 mW at slow), runs/loop-sixth-try.txt | `loop` bench at tt (analog supply, CLKOUT into 0.6 pF) | schematic |
| settling run (<= 100 ppm) | not measured yet (signoff/pending) | `make settle CORNER=tt` (runs/settle-tt.txt); not in CI | schematic, behavioural DCO and counter |
| bandwidth, peaking, jitter, spur, LMS, TDC floor | not yet: the phase-domain model is a later part | - | model |
| logic bench, reset, flow | not yet | - | - |

The loop bench runs the whole transistor deck with the logic co-simulated (d_cosim, Verilator): it measures the
DTC step and the DCO at the corner first (the DCO from a snapshot of a 3 us run at the chosen band, so that it
starts settled, doc/notes/loop-dco-drift.md), places the reference so that the first cycle starts at the TDC's
middle, then runs 13 reference cycles in lock at FCW 17.99 and, side by side, 11 cycles with a +0.02 UI
reference step at rise 4 and a -0.02 UI step back at rise 7; each step's correction is read against the run
without steps. CI's figures at every corner are in `build/signoff/pll/report.json` after `make check`. The last whole CI run on record (commit e9de086) took 5,596 s on 8 cores; the loop bench now costs about twice its CPU (Gear: 6,757 s of ngspice CPU at tt, 5,772 s at slow) and runs first. No clean-clone CI of this commit was completed in the session that wrote this.

Every figure names the run that made it. *Schematic* means the xschem netlists with estimated wire loads (no block
is drawn yet, so there is no extracted figure); *model* figures do not exist yet (the phase-domain model is a later
part). Random jitter and phase noise are not estimated yet; no figure here comes from a noiseless run as jitter.
What is not met or not built yet is listed, with its best figure, in `signoff/pending`, which CI prints.

![DCO tuning curves at tt](doc/img/dco_tuning_tt.png)

![Lock transient at tt](doc/img/lock_transient.png)

The lock transient is the loop bench's run without steps at tt from runs/loop-sixth-try.txt (schematic): the phase error
stays at 0.032 UI rms; the frequency error over the nine-cycle window is 160.6 ppm, over the 100 ppm row.

## Set-up

The machine needs ngspice 45, xschem, Verilator, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with
numpy, scipy, matplotlib and pytest, and **`signoff`**, the project's sign-off tool (`signoff help`). `.ci/run`
installs what it can by name and fails if a tool is missing.

    make loop        # the closed loop at tt on transistors, ten cycles in lock; writes doc/img/lock_transient.png
    make check       # the test command: builds everything, runs pytest, then `signoff run signoff/pll.toml` whole

`make check` is what `.ci/run` calls. Only a last line of **SIGNOFF PASS** from `signoff run` is signed off; a last
line of SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

Other targets: `make netlists`, `make cosim`, `make bench-NAME CORNER=tt|slow|fast` (one bench of
`signoff/pll.toml` at one corner, e.g. `bench-dco`, `bench-dtc`, `bench-settle`, `bench-bias_tb`),
`make loop-behav` (the first loop, every block behavioural), `make loop-full CORNER=tt` and `make startup-sweep`
(recorded in `runs/`).

## Layout of the tree

| folder | what |
|---|---|
| `xschem/` | leaf cells, one block a file, with symbols |
| `spice/` | the levels above the leaf cells: `dco`, `dtc`, `tdc`, `pll_analog`; `spice/behav/` holds behavioural stand-ins used only by the settling run and the first behavioural loop |
| `rtl/` | the loop's logic and its d_cosim wrapper |
| `benches/` | plain ngspice decks of every block |
| `maaedgepredictclock/` | measurements, the raw-file reader, the closed-loop benches, the plots |
| `tests/` | pytest; own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml`, `pending` |
| `doc/` | `design_review.rst`, `notes/` (each design failure, its cause and fix), `img/` |
| `runs/` | recorded results of the long make targets, failures too |
