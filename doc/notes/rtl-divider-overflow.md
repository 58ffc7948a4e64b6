# rtl: the serial divider's dividend overflowed at the top of K^_R

**Miss.** tb_kr_divider: K^ = round(K^_R*2^16/FCW) read 0 (inv_k 65535) for K^_R = 0xFFFFF and FCW 9.0,
against 65535 and 8192.

**Cause.** K^_R*2^16 + FCW/2 needs 37 bits; the dividend was 36, so the sum wrapped.

**Fix.** A 37-bit dividend and 37 cycles a division (G_b 38 cycles with its start, K^ with inv_k 75).
