* ==================================================================================================================
* dtc.spice: the digital-to-time converter, one level above its leaf cells (xschem/dtc_line, dtc_mux, dtc_fine,
* dtc_latch)
* ==================================================================================================================
* FREF_P runs down the 64-tap line; the tap select picks taps j and j+1 of code = 4j + k, the fine segment puts k/4
* of a tap between them into FREF_DLY; the latch holds the code while the line runs. Function, transfer and timing:
* README section 4.7. No cell has more than 99 ports: ngspice 45 leaves the last ports of a larger subcircuit
* unconnected (doc/notes/dtc-port-limit.md).
* Ports: FREF_P C0 C1 C2 C3 C4 C5 C6 C7 FREF_DLY VDD VSS
.subckt dtc FREF_P C0 C1 C2 C3 C4 C5 C6 C7 FREF_DLY VDD VSS
* ---- coarse line: taps T0..T63, segment enables EN3..EN1, line-quiet sense LAST
xline FREF_P EN3 EN2 EN1 LAST T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44
+ T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17
+ T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 VDD VSS dtc_line
* ---- code latch and decoder: even-tree select SE, odd-tree select SO, slice selects SA (1: even tree) and SAB,
* segment enables EN3..EN1
xlatch C7 C6 C5 C4 C3 C2 C1 C0 FREF_P LAST SE4 SE3 SE2 SE1 SE0 SO4 SO3 SO2 SO1 SO0 SA3
+ SA2 SA1 SA0 SAB3 SAB2 SAB1 SAB0 EN3 EN2 EN1 VDD VSS dtc_latch
* ---- each tap's own inverter and the two trees: even tree -> A (tap j or j+1, whichever is even), odd tree -> B
xmux T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38
+ T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11
+ T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 SE4 SE3 SE2 SE1 SE0 SO4 SO3 SO2 SO1 SO0 A B VDD VSS dtc_mux
* ---- fine interpolator and output buffer
xfine A B SA3 SA2 SA1 SA0 SAB3 SAB2 SAB1 SAB0 FREF_DLY VDD VSS dtc_fine
.ends dtc
