# dtc: the coarse line simulated dead (a subcircuit with too many ports)

**Seen.** First transient of benches/dtc.sp at tt: FREF_DLY never rose and the last tap never fell. At the
operating point every node of dtc_line sat near 0 V (0.26 V with the mux attached) and the supply current of the
line was exactly 0: its VDD port was connected to nothing.

**Cause.** dtc_line then had 132 ports (IN, T[64:0], TB[63:0], VDD, VSS): the tap isolation inverters were in it.
ngspice 45 (run directly, without signoff, same result) left the trailing ports of that subcircuit unconnected. A
bisection on a copy with six devices: T[64:0] + TB[30:0] (99 ports) worked, T[64:0] + TB[31:0] (101 ports) failed
with VDD dead. A 134-port subcircuit of plain resistors worked, so the limit was only met with kit fets (themselves
subcircuits) inside; it was not traced further into ngspice.

**Fix.** The 64 isolation inverters moved into dtc_mux, where the taps enter: dtc_line has 68 ports, dtc_mux 78.
No DTC cell has more than 99 ports; spice/dtc.spice says so. Keep any cell of this project under 100 ports.
