* ==================================================================================================================
* dco.spice: the digitally controlled oscillator, one level above its leaf cells (xschem/dco_ring, dco_bank, dco_dac)
* ==================================================================================================================
* B4..B0: band code (binary, B = 1 adds a bank unit, so a higher code is a lower frequency).
* F7..F0: fine code (binary, F = 1 adds a DAC unit of starving current, so a higher code is a higher frequency).
* B and F come from the logic through kit std-cell buffers; VBN and VBP come from the bias cell's RC filters.
.subckt dco B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 VBN VBP CKV VDD VSS
* ---- the ring, its band capacitors and its fine DAC
xring VBN VBP N1 N2 N3 VSN CKV VDD VSS dco_ring
xbank N1 N2 N3 B0 B1 B2 B3 B4 VDD VSS dco_bank
xdac VSN VBN F0 F1 F2 F3 F4 F5 F6 F7 VDD VSS dco_dac
.ends dco
