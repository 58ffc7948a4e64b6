# ==============================================================================================================
# dtc_fine.tcl: Magic layout of dtc_fine, the DTC's four tri-state slices, output buffer and edge-shaping MIMs
# ==============================================================================================================
# usage: in Magic with sky130A loaded, `source layout/dtc_fine.tcl; dtc_fine`; the caller saves and writes GDS.
# Units um, origin at the lower-left corner. One row: VSS rail and p-taps at the bottom, VDD rail and n-taps at
# the top; the MIMs on the left, the four slices in the middle, the buffer on the right. Ports A, B, SA[i], SAB[i]
# are met2 tracks from the left edge, Y a met2 stub at the right edge.

proc dtc_fine {} {
    load dtc_fine
    # paint one box in um; a label (a port when idx > 0) on a box
    set R {{lay x1 y1 x2 y2} {
        box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum $y1] [format %.3fum [expr {max($x1,$x2)}]] \
            [format %.3fum $y2]
        paint $lay }}
    set L {{name lay x1 y1 x2 y2 idx} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name center $lay
        if {$idx > 0} { port make $idx } }}
    # a via stack from li up to met2 centred on (x, y): mcon, met1 pad, via1, met2 pad
    set V {{x y} {
        upvar R R
        apply $R mcon   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        apply $R metal1 [expr {$x-0.13}]  [expr {$y-0.16}]  [expr {$x+0.13}]  [expr {$y+0.16}]
        apply $R via1   [expr {$x-0.13}]  [expr {$y-0.13}]  [expr {$x+0.13}]  [expr {$y+0.13}]
        apply $R metal2 [expr {$x-0.16}]  [expr {$y-0.13}]  [expr {$x+0.16}]  [expr {$y+0.13}] }}
    # a poly contact centred on (x, y): poly pad, licon, li pad
    set P {{x y} {
        upvar R R
        apply $R poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
        apply $R pc   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        apply $R li   [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}] }}
    # a diffusion contact column at x over y1..y2 (contact type ct), li from l1 to l2
    set D {{ct x y1 y2 l1 l2} {
        upvar R R
        apply $R $ct [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2
        apply $R li  [expr {$x-0.085}] $l1 [expr {$x+0.085}] $l2 }}

    # ---- floorplan ----
    set H 6.84                          ;# cell height: p row over 10 met2 tracks over n row
    set x0 4.80                         ;# slices' left end: the MIMs' met3 islands sit 1.34 um off the caps
    set sp 1.98                         ;# slice pitch: 4 gates, supply and X contacts, poly pads at 0.48 pitch
    set c1 [expr {$x0 + 4*$sp + 0.58}]  ;# first inverter's supply contact
    set c2 [expr {$c1 + 1.10}]          ;# second inverter's supply contact
    set W  [expr {$c2 + 1.00}]
    # met2 track heights: SA[0] A SA[1] B SA[2] SAB[0] SAB[1] SA[3] SAB[2] SAB[3]; SA[0] keeps A off the X bus
    # below, SA[1] keeps it off B (coupling the tree outputs)
    set tA 1.86
    set tB 2.76
    foreach i {0 1 2 3} y {1.50 2.31 3.12 4.20} { set tSA($i) $y }
    foreach i {0 1 2 3} y {3.48 3.84 4.56 4.92} { set tSAB($i) $y }

    # ---- rails, taps and well ----
    apply $R metal1 0 0 $W 0.48
    apply $R metal1 0 [expr {$H-0.48}] $W $H
    apply $R psd   4.20 0.105 [expr {$W-0.40}] 0.375
    apply $R psc   4.35 0.155 [expr {$W-0.55}] 0.325
    apply $R li    4.35 0.075 [expr {$W-0.55}] 0.405
    apply $R mcon  4.40 0.155 [expr {$W-0.60}] 0.325
    apply $R nwell 4.02 3.90  [expr {$W-0.02}] $H
    apply $R nsd   4.20 6.38  [expr {$W-0.40}] 6.65
    apply $R nsc   4.35 6.43  [expr {$W-0.55}] 6.60
    apply $R li    4.35 6.35  [expr {$W-0.55}] 6.68
    apply $R mcon  4.40 6.43  [expr {$W-0.60}] 6.60

    # ---- four tri-state slices, drawn alike ----
    # p row: VDD |A| PA |SAB| X |SA| PB |B| VDD    n row: VSS |A| NA |SA| X |SAB| NB |B| VSS
    # gates (u from the slice's A-side supply contact): A 0.18, SAB/SA 0.66, SA/SAB 1.17, B 1.65; the split
    # gates' SA halves are joined in li, their SAB halves by a poly bridge under it. Slices 0 and 2 are mirror
    # images, so that across each shared supply contact A faces A and B faces B (no A-B coupling between slices)
    # and X couples about equally to A and B.
    set S {{lay u1 y1 u2 y2} {
        upvar R R o o f f
        apply $R $lay [expr {$o+$f*$u1}] $y1 [expr {$o+$f*$u2}] $y2 }}
    set xA 0
    set xB 0
    for {set i 0} {$i < 4} {incr i} {
        set xs [expr {$x0 + $i*$sp}]
        set f  [expr {$i % 2 ? 1 : -1}]
        set o  [expr {$i % 2 ? $xs : $xs + $sp}]
        foreach v {a b sa sab x} u {0.255 1.725 1.245 0.735 0.99} { set $v [expr {$o + $f*$u}] }
        apply $S pdiff -0.145 5.24 [expr {$sp+0.145}] 6.08   ;# W=0.84: ~150 ps rise at X, 2x the tap spacing
        apply $S ndiff -0.145 0.80 [expr {$sp+0.145}] 1.22   ;# W=0.42: n side only sets the falling edge
        apply $S poly 0.18 0.67  0.33 6.21                   ;# A: MPA, MNA; L=0.15 (minimum) throughout
        apply $S poly 1.65 0.67  1.80 6.21                   ;# B: MPB, MNB
        apply $S poly 0.66 0.67  0.81 1.765                  ;# SA: MNAE
        apply $S poly 0.66 1.975 0.81 6.21                   ;# SAB: MPAE
        apply $S poly 0.66 1.975 1.32 2.125                  ;# SAB bridge
        apply $S poly 1.17 0.67  1.32 2.125                  ;# SAB: MNBE
        apply $S poly 1.17 2.335 1.32 6.21                   ;# SA: MPBE
        # supply contacts (shared with the next slice) and the X contacts
        foreach xc [list $xs [expr {$xs+$sp}]] {
            apply $D pdc $xc 5.30 6.02 5.22 6.68
            apply $D ndc $xc 0.86 1.16 0.075 1.24
        }
        apply $D pdc $x 5.30 6.02 5.22 6.10
        apply $D ndc $x 0.86 1.16 0.78 1.24
        apply $R mcon [expr {$x-0.085}] 5.575 [expr {$x+0.085}] 5.745
        apply $R mcon [expr {$x-0.085}] 0.925 [expr {$x+0.085}] 1.095
        # gate contacts
        apply $P $a   2.30
        apply $P $b   1.60
        apply $P $sab 1.60
        apply $P $sa  2.50
        apply $P $sab 3.15
        # SA in li: MNAE's gate up and over to MPBE's gate, then to its track; the others to theirs
        apply $S li 0.65 1.435 0.82 2.585
        apply $S li 0.65 2.415 1.33 2.585
        apply $S li 1.16 [expr {min(2.335,$tSA($i)-0.085)}] 1.33 [expr {max(2.335,$tSA($i)+0.085)}]
        apply $S li 0.65 2.985 0.82 [expr {$tSAB($i)+0.085}]
        apply $S li 0.17 [expr {$tA-0.085}] 0.34 2.465
        apply $S li 1.64 1.435 1.81 [expr {$tB+0.085}]
        apply $V $a   $tA
        apply $V $b   $tB
        apply $V $sa  $tSA($i)
        apply $V $sab $tSAB($i)
        apply $R metal2 0 [expr {$tSA($i)-0.07}]  $sa  [expr {$tSA($i)+0.07}]
        apply $R metal2 0 [expr {$tSAB($i)-0.07}] $sab [expr {$tSAB($i)+0.07}]
        set xA [expr {max($xA, $a)}]
        set xB [expr {max($xB, $b)}]
    }
    apply $R metal2 0 [expr {$tA-0.07}] $xA [expr {$tA+0.07}]
    apply $R metal2 0 [expr {$tB-0.07}] $xB [expr {$tB+0.07}]
    # X: a met1 bus over each row, joined past slice 3, into the first inverter's gate in li
    set xv [expr {$x0 + 4*$sp + 0.18}]
    apply $R metal1 [expr {$x0+0.845}] 0.89 [expr {$xv+0.115}] 1.13
    apply $R metal1 [expr {$x0+0.845}] 5.54 [expr {$xv+0.115}] 5.78
    apply $R metal1 [expr {$xv-0.115}] 0.89 [expr {$xv+0.115}] 5.78
    apply $R mcon   [expr {$xv-0.085}] 2.915 [expr {$xv+0.085}] 3.085
    apply $R li     [expr {$xv-0.085}] 2.915 [expr {$c1+0.34}] 3.085

    # ---- output buffer X -> XB -> Y ----
    apply $R pdiff [expr {$c1-0.145}] 4.80 [expr {$c1+0.655}] 6.08   ;# MP1 W=1.28: 2x n
    apply $R ndiff [expr {$c1-0.145}] 0.80 [expr {$c1+0.655}] 1.44   ;# MN1 W=0.64: small, loads X little
    apply $R pdiff [expr {$c2-0.145}] 4.08 [expr {$c2+0.655}] 6.08   ;# MP2 W=2.0: 2x n, FREF_DLY rise ~60 ps
    apply $R ndiff [expr {$c2-0.145}] 0.80 [expr {$c2+0.655}] 1.80   ;# MN2 W=1.0: drives snap + 10 fF wire
    foreach c [list $c1 $c2] {
        apply $R poly [expr {$c+0.18}] 0.67 [expr {$c+0.33}] 6.21     ;# L=0.15
    }
    apply $P [expr {$c1+0.255}] 3.00
    apply $P [expr {$c2+0.255}] 2.40
    apply $D pdc $c1 4.86 6.02 4.78 6.68
    apply $D ndc $c1 0.86 1.38 0.075 1.46
    apply $D pdc [expr {$c1+0.51}] 4.86 6.02 4.78 6.10
    apply $D ndc [expr {$c1+0.51}] 0.86 1.38 0.78 1.46
    apply $D pdc $c2 4.14 6.02 4.06 6.68
    apply $D ndc $c2 0.86 1.74 0.075 1.82
    apply $D pdc [expr {$c2+0.51}] 4.14 6.02 4.06 6.10
    apply $D ndc [expr {$c2+0.51}] 0.86 1.74 0.78 1.82
    # XB: met1 from drain to drain, li into the second inverter's gate
    set xb [expr {$c1+0.51}]
    apply $R metal1 [expr {$xb-0.115}] 0.975 [expr {$xb+0.115}] 5.585
    foreach y {1.12 5.44 2.40} {
        apply $R mcon [expr {$xb-0.085}] [expr {$y-0.085}] [expr {$xb+0.085}] [expr {$y+0.085}]
    }
    apply $R li [expr {$xb-0.085}] 2.315 [expr {$c2+0.34}] 2.485
    # Y: met1 from drain to drain, via1 to the met2 stub at the right edge
    set xy [expr {$c2+0.51}]
    apply $R metal1 [expr {$xy-0.13}] 1.155 [expr {$xy+0.13}] 5.185
    foreach y {1.30 5.04} {
        apply $R mcon [expr {$xy-0.085}] [expr {$y-0.085}] [expr {$xy+0.085}] [expr {$y+0.085}]
    }
    apply $R via1   [expr {$xy-0.13}] 3.17 [expr {$xy+0.13}] 3.43
    apply $R metal2 [expr {$xy-0.16}]  3.17  $W 3.43

    # ---- MIMs CSA (A) and CSB (B), 2.6 x 2.6 each: slow the trees' edges so the slices interpolate linearly ----
    apply $R metal3 0.20 0.16 3.08 6.48                      ;# bottom plates: one VSS plate
    apply $R metal3 2.90 0.06 3.60 0.52
    apply $R via2   3.16 0.10 3.44 0.38
    apply $R metal2 3.115 0.10 3.485 0.38
    apply $R via1   3.17 0.11 3.43 0.37
    foreach {net y0 xi yi} [list B 0.30 4.30 $tB A 3.74 5.95 $tA] {
        apply $R mimcap 0.34 $y0 2.94 [expr {$y0+2.6}]          ;# W=L=2.6, ~15 fF at tt
        apply $R mimcc  0.54 [expr {$y0+0.2}] 2.74 [expr {$y0+2.4}]
        apply $R metal4 0.34 $y0 2.94 [expr {$y0+2.6}]
        # top plate to a met3 island (1.34 um from the caps) and down to the net's met2 track
        apply $R metal3 $xi [expr {$yi-0.20}] [expr {$xi+0.90}] [expr {$yi+0.20}]
        apply $R via2   [expr {$xi+0.05}] [expr {$yi-0.14}] [expr {$xi+0.33}] [expr {$yi+0.14}]
        apply $R metal2 $xi [expr {$yi-0.14}] [expr {$xi+0.45}] [expr {$yi+0.14}]
        apply $R via3   [expr {$xi+0.54}] [expr {$yi-0.16}] [expr {$xi+0.86}] [expr {$yi+0.16}]
    }
    apply $R metal4 2.94 [expr {$tB-0.20}] 5.20 [expr {$tB+0.20}]
    apply $R metal4 2.94 4.30 6.90 4.70
    apply $R metal4 6.40 [expr {$tA-0.20}] 6.90 4.70

    # ---- labels: ports in the netlist's order, then the probed inner nets ----
    set n 0
    foreach {name y} [list A $tA B $tB SA\[3\] $tSA(3) SA\[2\] $tSA(2) SA\[1\] $tSA(1) SA\[0\] $tSA(0) \
                          SAB\[3\] $tSAB(3) SAB\[2\] $tSAB(2) SAB\[1\] $tSAB(1) SAB\[0\] $tSAB(0)] {
        apply $L $name metal2 0 [expr {$y-0.07}] 0.14 [expr {$y+0.07}] [incr n]
    }
    apply $L Y   metal2 [expr {$W-0.14}] 3.23 $W 3.37 [incr n]
    apply $L VDD metal1 0 [expr {$H-0.48}] $W $H [incr n]
    apply $L VSS metal1 0 0 $W 0.48 [incr n]
    apply $L X   metal1 [expr {$xv-0.115}] 3.30 [expr {$xv+0.115}] 3.44 0
    apply $L XB  metal1 [expr {$xb-0.115}] 3.30 [expr {$xb+0.115}] 3.44 0
    box 0 0 0 0
}
