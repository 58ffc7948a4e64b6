# logic: a reset released at a CLK_REF rise read as a lost reference (design review V22)

**Miss.** A reset released in the same simulation step as a CLK_REF rise showed REF_LOST for one cycle after the
release. The sequence then stepped WAIT_BIAS, RESET, WAIT_BIAS, and STATUS.REF_LOST_SEEN was set.

**Cause.** rtl/lock_det.sv sets the two REF_LOST flops asynchronously from `~rst_n | ref_lost`. That set is derived
from rst_n, so at a release on a rise it can still be active at that rise, while the arm mask's own reset has
already gone. The mask was 2 bits, as long as the REF_LOST chain. Its second bit rose at the second rise, when
the chain's second stage still held the set from the first.

**Fix (built).** The arm mask is 3 bits: REF_LOST from the chain is shown only from the third rise after the
release. The REF_LOST input itself is still shown at once (`ref_lost_o = ref_lost | rl_sync`).

**Test (built).** tests/rtl/tb_reset_x.sv (`make logic-reset`) releases the reset in the step of a rise in both
orders: the clock's edge before rst_n, and rst_n before the edge. After each release it checks over 64 rises that
REF_LOST stays low and RESET is not re-entered, then reads STATUS.REF_LOST_SEEN over APB. It prints
`lost_reference_reads = N`. A failed check also counts in `unknown_outputs`, the row's figure.
- Old 2-bit mask on the present logic (a copy in build/R-v22): both orders fail, each with REF_LOST shown for
  1 cycle, RESET re-entered for 1 cycle and REF_LOST_SEEN set. `lost_reference_reads = 2`, `unknown_outputs = 2`.
- 3-bit mask: `lost_reference_reads = 0`, `unknown_outputs = 0`, PASS with 618 checks (build/logic_reset).

tests/rtl/tb_lock_det.sv still checks that REF_LOST is not shown for a reset released between rises.
