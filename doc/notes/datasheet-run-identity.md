# datasheet: telling a run's commit from its report (the inputs hashes are not enough)

*The runs are maaedgepredictclock/datasheet.py on the clean-clone CI of commit 483d890 (its build/signoff), with a
detached checkout of 483d890 and with this tree, recorded in runs/datasheet-483d890.txt.*

1. **The products under build/ never hashed as in the run.** Against a checkout of 483d890 with `make all` run in
   it, the 13 xschem netlists and the GDS in report.json's `inputs` all differed. Cause: xschem writes the
   schematic's absolute path into each netlist (`** sch_path: /work/ci-clone/xschem/bias.sch` in CI), and Magic
   writes the date of the run into the GDS (BGNLIB and BGNSTR records: two builds of the same layout/dtc.tcl a
   minute apart differ at bytes 22, 34, 78, 90 and on). Fix: the generator puts the run's root (the `cd ROOT` of a
   command bench's command.log.cmd) back into the sch_path lines before it hashes a netlist, and all 13 then match;
   the GDS matches only where it is the very file the run read (a datasheet made in CI's own clone), and otherwise
   is named with `--accept-rebuilt build/layout/dtc.gds`, which the datasheet's section 1 states. Not tried: a
   fixed date in Magic's GDS output, which would let a rebuilt GDS be compared too.
2. **The inputs hashes passed a run of another commit.** Against this tree (commit e1f80ea, 30 files changed since
   483d890) every input of both reports hashed as in the run of 483d890. Cause: `inputs` holds the decks, the leaf
   netlists, the GDS, spice/dco.spice and the fault patches, but no RTL, no Python and no limits file, and none of
   those had changed. Fix: the commit comes from the model bench's logs, which name the HEAD they ran on
   (`working tree on HEAD 483d890`, maaedgepredictclock/blocks.py), and every one must name the tree's HEAD; the
   tree's sources must be clean; the inputs hashes are checked beside them. The run against this tree is now
   refused on the model log (runs/datasheet-483d890.txt, case 3).
