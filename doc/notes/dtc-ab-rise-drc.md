# layout/dtc.tcl: the shielded A and B rises beside the fine segment broke three rules

**Failure.** The first route of A and B on met4 in the select's shielded channels, up beside the fine segment with
a VSS shield between the two rises (design review V37), failed Magic's full rules in the cell (2026-12-22): A's
via stack at x 290.1 put its met3 pad 0.99 um from the fine segment's MIM caps (capm.11: 1.34 um), and the
rises had no room left for the shield between them at the old pads (met4 0.4 um wide). Moving A's rise to
x 289.75 with a 0.38 x 0.32 um met3 pad then failed met3.6 (minimum area 0.24 um^2), and the middle shield's
horizontal, left at its first length, came 0.1 um from A's rise (met4.2).

**Fix.** A small via3 stack for the rises (met3 0.38 x 0.64 um, met4 0.33 um square), A at x 289.75 and B at 288.5
(0.35 um from the sense wires' met3), the shield between them 0.3 um wide at 288.975 to 289.275 and the middle
channel shield ending on it. Magic's full rules and the KLayout deck then pass (signoff run signoff/dtc.toml).
The lengths stay equal: from the select's via3 both A and B are 181.13 um long.
