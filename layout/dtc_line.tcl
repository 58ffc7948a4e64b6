# ==============================================================================================================
# dtc_line.tcl: Magic layout of dtc_line, the DTC's 64-tap coarse delay line (65 stages in one row, 3.6 um each)
# ==============================================================================================================
# Call dtc_line in a Magic session with sky130A loaded; it draws the cell and leaves saving to the caller.
# Units um, origin at the lower-left corner. Rows from the bottom: strip (VDD rail at 0.24, the segment enables
# MNE, the segment-end buffers xsb, xlast, the buffered ends S on met1 and met3), VSS rail at 2.96, NMOS, gap
# (three routing tracks), PMOS, VDD rail at 11.35. Stage i fills column i (x = 3.6 i); its tap T[i] leaves on met2
# at x = 3.6 i + 1.8 to the top.

proc dtc_line {} {
    load dtc_line
    select top cell                             ;# start empty if a dtc_line was already in memory or on disk
    select area
    delete
    # paint layer l over the rectangle x1 y1 x2 y2, shifted right by ox
    set r {{l x1 y1 x2 y2 {ox 0}} {
        box values [format %.3fum [expr {$ox + $x1}]] [format %.3fum $y1] \
                   [format %.3fum [expr {$ox + $x2}]] [format %.3fum $y2]
        paint $l
    }}
    set W 234.0                                 ;# 65 columns of 3.6
    set en {16 1 32 2 48 3}                     ;# NAND stage -> EN bit
    set ends {15 0 31 1 47 2 64 3}              ;# segment end -> its buffer xsb[k], output S[k]
    # strip cells (xlast, and each end's tap and buffer at 3.6 i + 1.08 .. 3.38); the stages' own rail
    # contacts and substrate taps keep 0.4 clear of them
    set cells {109.92 112.68}
    foreach i [dict keys $ends] { lappend cells [expr {3.6 * $i + 1.08}] [expr {3.6 * $i + 3.38}] }
    set keep {{cells x1 x2} {
        foreach {a b} $cells { if {$x2 > $a - 0.4 && $x1 < $b + 0.4} { return 0 } }
        return 1
    }}

    # ---- rails and the well of the PMOS row
    apply $r m1 0 0 $W 0.48                     ;# VDD, strip (xsb, xlast)
    apply $r m1 0 2.72 $W 3.2                   ;# VSS
    apply $r m1 0 11.11 $W 11.59                ;# VDD, line
    apply $r nwell 0 7.25 $W 11.59

    # ---- the 65 stages
    for {set i 0} {$i <= 64} {incr i} {
        set X [expr {3.6 * $i}]
        set nand [dict exists $en $i]
        set nb [expr {$nand ? 3.41 : 4.25}]
        # first device: MN1 W=1.68 (2x the first cut, mismatch ~0.9 ps rms at slow) or at a segment start MNG
        # W=2.52 (tap input of the NAND stack, beside the output); MP1 / MPG W=3.36 (2x n, balanced edges)
        apply $r ndiff 0.30 $nb 1.06 5.93 $X
        apply $r pdiff 0.30 7.43 1.06 10.79 $X
        apply $r poly 0.605 [expr {$nb - 0.13}] 0.755 10.92 $X
        # second device, the tap: MN2 W=1.68 (drives the next stage, the mux inverter and 2 fF of wire);
        # MP2 W=3.36 (pulls the tap up on FREF_P's rising edge, the edge that counts)
        apply $r ndiff 2.42 4.25 3.18 5.93 $X
        apply $r pdiff 2.42 7.43 3.18 10.79 $X
        apply $r poly 2.725 4.12 2.875 10.92 $X
        # gate pads: g1 on track yb = 6.28, g2 on track ya = 6.68
        apply $r poly 0.31 6.115 0.755 6.445 $X
        apply $r poly 2.43 6.515 2.875 6.845 $X
        if {$nand} {
            # MPE W=1.0: holds M high while the segment is off; small, it only adds drain load while on
            apply $r pdiff 1.36 7.43 2.12 8.43 $X
            apply $r poly 1.665 6.915 1.815 8.56 $X
            apply $r poly 1.665 6.915 2.11 7.245 $X
        }
        # local interconnect: sources to the rails, M and T from n to p drain, M to g2, T to the next g1
        apply $r li 0.36 [expr {$nand ? 2.40 : 2.875}] 0.53 5.95 $X
        apply $r li 0.36 7.41 0.53 11.335 $X
        apply $r li 0.83 [expr {$nb - 0.02}] 1.00 10.81 $X
        apply $r li 2.48 2.875 2.65 5.95 $X
        apply $r li 2.48 7.41 2.65 11.335 $X
        apply $r li 2.95 4.23 3.12 10.81 $X
        apply $r li 0.83 6.595 2.73 6.765 $X
        if {$i < 64} { apply $r li 2.95 6.195 4.21 6.365 $X }
        if {$i == 0} { apply $r li 0 6.195 0.61 6.365 }
        if {$nand} {
            apply $r li 1.42 6.595 1.59 8.45 $X
            apply $r li 1.89 7.41 2.06 11.335 $X
            apply $r li 1.81 6.995 2.42 7.165 $X
        }
        # contacts
        foreach x {0.36 0.83} {
            apply $r ndc $x [expr {$nb + 0.06}] [expr {$x + 0.17}] 5.87 $X
            apply $r pdc $x 7.49 [expr {$x + 0.17}] 10.73 $X
        }
        foreach x {2.48 2.95} {
            apply $r ndc $x 4.31 [expr {$x + 0.17}] 5.87 $X
            apply $r pdc $x 7.49 [expr {$x + 0.17}] 10.73 $X
        }
        apply $r pc 0.36 6.195 0.53 6.365 $X
        apply $r pc 2.48 6.595 2.65 6.765 $X
        if {$nand} {
            apply $r pdc 1.42 7.49 1.59 8.37 $X
            apply $r pdc 1.89 7.49 2.06 8.37 $X
            apply $r pc 1.89 6.995 2.06 7.165 $X
        }
        # well taps, one pair a column, under the rails
        if {[apply $keep $cells [expr {$X + 3.185}] [expr {$X + 3.595}]]} {   ;# clear of the strip cells
            apply $r psd 3.185 2.815 3.595 3.105 $X
            apply $r li 3.215 2.875 3.565 3.045 $X
            apply $r psc 3.305 2.875 3.475 3.045 $X
            apply $r mcon 3.305 2.875 3.475 3.045 $X
        }
        set t [expr {$X + ($i < 64 ? 0 : -0.185)}]    ;# the last n-tap 0.18 inside the well's right edge
        apply $r nsd 3.185 11.105 3.595 11.395 $t
        apply $r li 3.215 11.165 3.565 11.335 $t
        apply $r nsc 3.305 11.165 3.475 11.335 $t
        apply $r mcon 3.305 11.165 3.475 11.335 $t
        # rail mcons; over a strip cell a source lands on the cell's own li rail instead
        set vss [expr {$nand ? {2.48} : {0.36 2.48}}]
        foreach x $vss {
            if {[apply $keep $cells [expr {$X + $x}] [expr {$X + $x + 0.17}]]} {
                apply $r mcon $x 2.875 [expr {$x + 0.17}] 3.045 $X
            }
        }
        foreach x [expr {$nand ? {0.36 1.89 2.48} : {0.36 2.48}}] {
            apply $r mcon $x 11.165 [expr {$x + 0.17}] 11.335 $X
        }
        # tap T[i]: met1 from T to the via at the column centre, met2 up to the top edge (and down for a
        # segment end, to its buffer's input)
        apply $r m1 1.64 6.15 3.18 6.41 $X
        apply $r mcon 2.95 6.195 3.12 6.365 $X
        apply $r via1 1.67 6.15 1.93 6.41 $X
        set bot [expr {[dict exists $ends $i] ? 1.69 : 6.12}]
        set top [expr {$i < 64 ? 11.59 : 6.44}]
        apply $r m2 1.65 $bot 1.95 $top $X
        if {$i < 64} {
            box values [format %.3fum [expr {$X + 1.65}]] 11.29um [format %.3fum [expr {$X + 1.95}]] 11.59um
            label "T\[$i\]" c m2
            port make [expr {69 - $i}]
        }
        if {$i == 0} {
            # IN: met1 at the left edge onto the first g1
            apply $r mcon 0.06 6.195 0.23 6.365
            apply $r m1 0 6.165 0.4 6.395
            box values 0um 6.165um 0.4um 6.395um
            label IN c m1
            port make 1
        }
        if {$i == 2} {
            box values [format %.3fum [expr {$X + 1.2}]] 6.595um [format %.3fum [expr {$X + 1.5}]] 6.765um
            label {M[2]} c li
        }
        if {$nand} {
            set k [dict get $en $i]
            # EN[k] to MPE's gate (track yc = 7.08) and down on met2 to the bottom edge
            apply $r mcon 2.17 6.995 2.34 7.165 $X
            apply $r m1 2.095 6.945 2.415 7.215 $X
            apply $r via1 2.125 6.95 2.385 7.21 $X
            apply $r m2 2.105 0 2.405 7.24 $X
            box values [format %.3fum [expr {$X + 2.105}]] 0um [format %.3fum [expr {$X + 2.405}]] 0.3um
            label "EN\[$k\]" c m2
            port make [expr {5 - $k}]
            # MNE W=5.04 (strip, W along x): the segment's enable, static while the line runs; 2x MNG so the
            # stack drives as MN1. G comes down from MNG's source on li.
            apply $r ndiff 2.9 1.755 7.94 2.515 $X
            apply $r poly 2.115 2.06 8.07 2.21 $X
            apply $r poly 2.115 1.97 2.385 2.30 $X
            apply $r li 2.88 2.285 7.96 2.455 $X
            apply $r li 0.36 2.40 3.2 2.625 $X
            apply $r li 2.88 1.815 7.96 1.985 $X
            apply $r li 2.085 1.72 2.415 2.22 $X
            apply $r ndc 2.96 2.285 7.88 2.455 $X
            apply $r ndc 2.96 1.815 7.88 1.985 $X
            apply $r pc 2.165 2.05 2.335 2.22 $X
            apply $r mcon 2.165 1.75 2.335 1.92 $X
            apply $r m1 2.095 1.70 2.415 1.97 $X
            apply $r via1 2.125 1.705 2.385 1.965 $X
            foreach x {4.385 6.385} {
                apply $r mcon [expr {$x + 0.03}] 1.815 [expr {$x + 0.2}] 1.985 $X
                apply $r m1 $x 1.755 [expr {$x + 0.23}] 2.8 $X
            }
        }
    }

    # ---- segment-end buffers: kit buf_2 (input 1.7 fF, drives the long run to xlast instead of the tap) upside
    # down on the VSS rail under each end's column, with a kit well tap on its left (its n-well has no other); A
    # right under T's met2, X at 3.6 i + 2.73
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    dict for {i k} $ends {
        set X [expr {3.6 * $i}]
        box values [format %.3fum [expr {$X + 1.08}]] 0.24um [format %.3fum [expr {$X + 1.08}]] 0.24um
        getcell sky130_fd_sc_hd__tapvpwrvgnd_1 v
        identify "xsbtap$k"
        box values [format %.3fum [expr {$X + 1.54}]] 0.24um [format %.3fum [expr {$X + 1.54}]] 0.24um
        getcell sky130_fd_sc_hd__buf_2 v
        identify "xsb$k"
        # A: T's met2 lands on a via onto A
        apply $r mcon 1.715 1.72 1.885 1.89 $X
        apply $r m1 1.64 1.66 1.96 2.01 $X
        apply $r via1 1.67 1.72 1.93 1.98 $X
        # X: onto met1 (S[1] leaves on it); for a met3 run on up through a met2 pad to met3 at y 1.25
        # (mid-strip) or, for S[3], at y 0.45 (over the VDD rail)
        apply $r mcon 2.645 1.165 2.815 1.335 $X
        apply $r m1 2.57 1.12 2.89 1.38 $X
        if {$k != 1} {
            set y [expr {$k == 3 ? 0.45 : 1.25}]
            apply $r via1 2.60 1.12 2.86 1.38 $X
            apply $r m2 2.545 [expr {min($y - 0.14, 1.11)}] 2.915 1.39 $X
            apply $r via2 2.59 [expr {$y - 0.14}] 2.87 [expr {$y + 0.14}] $X
            apply $r m3 2.565 [expr {$y - 0.165}] 2.895 [expr {$y + 0.165}] $X
        }
    }

    # ---- xlast: kit or4_1 (inputs 0.42/0.42) upside down on the VSS rail, abutting xsb[1]'s well tap on its left
    # and sharing it (A = S[3], B = S[2], C = S[1], D = S[0])
    box values 109.92um 0.24um 109.92um 0.24um
    getcell sky130_fd_sc_hd__or4_1 v
    identify xlast
    # S[0], S[2] on met3 mid-strip (y 1.1..1.4), S[3] on met3 over the VDD rail (y 0.3..0.6), S[1] on met1:
    # no S crosses a tap's met2
    # D: met1 west, met2 down, met3 west to xsb[0]
    apply $r mcon 110.10 1.95 110.27 2.12
    apply $r m1 109.44 1.905 110.33 2.165
    apply $r via1 109.47 1.905 109.73 2.165
    apply $r m2 109.45 1.065 109.75 2.195
    apply $r via2 109.46 1.11 109.74 1.39
    apply $r m3 56.565 1.1 109.765 1.4
    apply $r m3 109.435 1.085 109.765 1.415
    # C: met1 east under T[31]'s landing to xsb[1]
    apply $r mcon 110.99 1.43 111.16 1.60
    apply $r m1 110.92 1.10 111.24 1.66
    apply $r m1 110.92 1.10 114.49 1.38
    # B: met1 up, met3 east to xsb[2]
    apply $r mcon 110.365 0.65 110.535 0.82
    apply $r m1 110.29 0.62 110.61 1.41
    apply $r via1 110.32 1.12 110.58 1.38
    apply $r m2 110.265 1.11 110.635 1.39
    apply $r via2 110.31 1.11 110.59 1.39
    apply $r m3 110.285 1.085 110.615 1.415
    apply $r m3 110.285 1.1 172.095 1.4
    # A: met1 to a via, met2 down, met3 east over the VDD rail to xsb[3]
    apply $r mcon 111.54 1.795 111.71 1.965
    apply $r m1 111.48 1.75 111.84 2.01
    apply $r via1 111.55 1.75 111.81 2.01
    apply $r m2 111.53 0.265 111.83 2.04
    apply $r via2 111.54 0.31 111.82 0.59
    apply $r m3 111.515 0.285 111.845 0.615
    apply $r m3 111.515 0.3 233.295 0.6
    # X: LAST, met1 east, met2 down to the bottom edge
    apply $r mcon 112.425 0.68 112.595 0.85
    apply $r m1 112.365 0.62 112.86 0.95
    apply $r via1 112.57 0.655 112.83 0.915
    apply $r m2 112.55 0 112.85 0.945
    box values 112.55um 0um 112.85um 0.3um
    label LAST c m2
    port make 5

    # ---- VDD strap between the two VDD rails (met2, in stage 64's right edge, 0.19 in from it so that a
    # neighbour's met2 can abut)
    apply $r m2 233.51 0.08 233.81 11.51
    apply $r via1 233.53 0.11 233.79 0.37
    apply $r via1 233.53 11.22 233.79 11.48

    # ---- supply labels
    box values 0um 11.11um 1um 11.59um
    label VDD c m1
    port make 70
    box values 0um 0um 1um 0.48um
    label VDD c m1
    port make 70
    box values 0um 2.72um 1um 3.2um
    label VSS c m1
    port make 71
    select clear
}
