# rtl: Yosys's read_slang refuses a flip-flop with two asynchronous controls

**Miss.** `make cells` stopped at elaboration: "multiple asynchronous loads unsupported" on lock_det's REF_LOST
synchroniser, written `always_ff @(posedge clk or negedge rst_n or posedge ref_lost)`. A first rewrite with one
asynchronous load of value rst_n passed Yosys but failed `make rtl-lint` (Verilator SYNCASYNCNET: rst_n used as
reset and as data).

**Fix.** One asynchronous set, `rl_set = ~rst_n | ref_lost`, on the two synchroniser flops, and a two-rise arming
register on rst_n that masks them after a reset, so that a reset alone does not read as a lost reference
(tb_lock_det checks REF_LOST low in reset and on the two rises after it). The flops map to dfstp.
