# tests/cases/datasheet: a small typed whole sign-off run

Every file under this folder was written by hand for tests/test_datasheet.py; none is the output of a
simulation or of signoff. `tree/` is a project tree of four pll rows, one project row and one dtc row (its RTL,
pll_analog.spice and README are copied in from the project by the test); `run/` is that tree's build/signoff:
two report.json, their values.csv and the benches' logs, the model's jitter table with a made-up split of the ring
line. The figures are invented and stand for nothing. `sch/` goes to the tree's build/sch, its `@TREE@` replaced by the test's tree
path, as xschem writes it; the run's root was `/ci` (run/pll/spec/loop/tt/command.log.cmd).
The benches' logs are kept as `*.log.typed` (typed, not build output); the test names them `*.log` in its copy.
