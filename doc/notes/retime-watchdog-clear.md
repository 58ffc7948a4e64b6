# retime: REF_LOST came early at slow (watchdog clear too short)

**Bench.** `benches/retime_tb.sp` (`signoff sim`, schematic), slow corner (ss, 1.71 V, 125 C), STB pulses
0.4 ns wide as a self-clearing strobe flop makes them; CKV 900 MHz.

**Miss.** ref_lost_edges = 214 at slow, against 241 to 256 by design (tt with 2 ns strobes gave 245).
ref_lost_clears was 1.

**Cause.** The five kit watchdog flip-flops (dfrbp_1, dfrtp_1) took their active-low reset straight from the
STB buffer (STBN), so the clear lasted only the STB pulse. The kit's Liberty gives a minimum RESET_B pulse of
0.48 ns at ss_100C_1v60 (0.23 ns at tt_025C_1v80): a 0.4 ns pulse at slow left some stages uncleared, and the
count of D3 rises started above zero.

**Fix.** CLRB = nor(STBP, STBD), STBD being STBP through four inverters at L = 0.5 µm: the clear lasts the
strobe plus a delay estimated by hand at 0.5 ns (tt) to 0.8 ns (slow) (not measured alone), whatever snap's
STB width. A D3 rise inside the stretched clear
is not counted, which moves REF_LOST at most one D3 period (16 CKV edges) later. Rerun with the same 0.4 ns
strobes: ref_lost_edges = 246 at slow, 245 at tt and 245 at fast, ref_lost_clears = 1 at all three.
