# ==============================================================================================================
# dtc.tcl: Magic layout of the DTC (spice/dtc.spice) as one cell: its four parts placed and wired
# ==============================================================================================================
# `make layout` runs this script in build/layout: it draws the parts (layout/dtc_line.tcl, dtc_mux.tcl,
# dtc_fine.tcl, dtc_latch.tcl), then the cell dtc, and writes build/layout/dtc.gds. Units um, origin at the
# lower-left corner. From the bottom: the FREF_P, LAST and segment-enable tracks and the code pins, the latch
# (right; its top row of select drivers beside the delay line's end), the delay line, the tap wires, the tap
# select; the fine segment sits right of the select at the height of its outputs A and B. The select and sense
# wires run on met2 up (or down) from the latch and on met3 across; A and B on met4. Supply spines (met2) at both sides tie the parts' met1 rails.

set here [file dirname [file normalize [info script]]]
foreach part {line mux fine latch} { source [file join $here dtc_$part.tcl] }

proc dtc {} {
    load dtc
    select top cell
    select area
    delete
    set u0 [lindex [units] 0]
    units internal

    # ---- primitives: a box in um, a via stack centred on (x, y), a label (a port when idx > 0)
    set R {{l x1 y1 x2 y2} {
        box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 200)}}]
        paint $l}}
    set V1 {{R x y} {
        apply $R m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        apply $R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        apply $R m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]}}
    # met2 pad long along y (on a vertical met2 line) or, with h, along x (on a horizontal one)
    set V2 {{R x y {h 0}} {
        set ax [expr {$h ? 0.185 : 0.14}]
        set ay [expr {$h ? 0.14 : 0.185}]
        apply $R m2 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
        apply $R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        apply $R m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]}}
    set V3 {{R x y} {
        apply $R m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        apply $R via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        apply $R m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}}
    set LB {{R l x1 y1 x2 y2 name {idx 0}} {
        apply $R $l $x1 $y1 $x2 $y2
        label $name c $l
        if {$idx > 0} { port make $idx }}}
    # a met2 line 0.14 wide, vertical (x, y1..y2) or horizontal (y, x1..x2)
    set M2V {{R x y1 y2} { apply $R m2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2 }}
    set M2H {{R y x1 x2} { apply $R m2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}] }}
    # a met3 line 0.3 wide, horizontal (y, x1..x2) or vertical (x, y1..y2)
    set M3H {{R y x1 x2} { apply $R m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }}
    set M3V {{R x y1 y2} { apply $R m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }}

    # ---- placement
    set YLT 3.0                     ;# latch: its rows 0 to 3 under the line's right end, its drivers' row beside it
    set XL 225.0
    set YL 15.0                     ;# line
    set YM [expr {$YL + 11.59 + 1.0}]   ;# tap select, 1 um above the line: the tap wires' length
    set XF 291.0                    ;# fine segment, its A pin at the height of the select's A
    set YF [expr {$YM + 89.47}]
    foreach {name inst x y} [list dtc_latch xlatch $XL $YLT dtc_line xline 0 $YL dtc_mux xmux 0 $YM \
                                  dtc_fine xfine $XF $YF] {
        box values [expr {round($x * 200)}] [expr {round($y * 200)}] [expr {round($x * 200)}] [expr {round($y * 200)}]
        getcell $name
        identify $inst
    }

    # ---- the 64 tap wires: straight met2 from the line's top edge to the select's bottom edge, all alike
    for {set i 0} {$i < 64} {incr i} {
        set x [expr {3.6 * $i + 1.8}]
        apply $LB $R m2 [expr {$x - 0.15}] [expr {$YL + 11.29}] [expr {$x + 0.15}] [expr {$YM + 0.3}] "T$i"
    }

    # ---- latch outputs to the select (SE, SO): met2 up from the latch's top edge, met3 across to the
    # select's right edge (pins there are met2: a met2 stub out to x 236.3 and a via)
    set top [expr {$YLT + 14.08}]
    # net, latch pin x (from the latch's origin: its buf_4 drivers, x 238 to 263.3 in the cell), height of the track
    # (from the select's origin)
    set sel {SE0 38.31 13.0 SE1 32.79 23.0 SE2 27.27 43.0 SE3 21.29 56.0 SE4 15.77 84.0
             SO0 35.55 9.06 SO1 30.03 18.94 SO2 24.05 37.63 SO3 18.53 50.51 SO4 13.01 78.2}
    foreach {n px ty} $sel {
        set x [expr {$XL + $px}]
        set y [expr {$YM + $ty}]
        apply $M2V $R $x $top [expr {$y + 0.185}]
        apply $V2 $R $x $y
        apply $M3H $R $y 236.15 $x
        apply $V2 $R 236.3 $y 1
        apply $R m2 235.6 [expr {$y - 0.14}] 236.3 [expr {$y + 0.14}]
        apply $LB $R m3 [expr {$x - 1.0}] [expr {$y - 0.15}] [expr {$x - 0.5}] [expr {$y + 0.15}] $n
    }

    # ---- under the latch, five met3 tracks at 0.65 pitch (y 0.3 to 2.9): FREF_P, LAST and the segment enables
    # ---- latch to the line's segment enables: met2 down from the latch's pin (x from its origin), met3 under the
    # latch and the line, met2 up into the line's pin
    foreach {n px ty lx} {EN1 5.94 1.6 59.855 EN2 11.46 2.25 117.455 EN3 16.98 2.9 175.055} {
        set x [expr {$XL + $px}]
        apply $M2V $R $x [expr {$ty - 0.185}] [expr {$YLT + 0.14}]
        apply $V2 $R $x $ty
        apply $M3H $R $ty $lx $x
        apply $V2 $R $lx $ty
        apply $M2V $R $lx [expr {$ty - 0.185}] [expr {$YL + 0.3}]
        apply $LB $R m3 [expr {$lx + 1.0}] [expr {$ty - 0.15}] [expr {$lx + 1.5}] [expr {$ty + 0.15}] $n
    }

    # ---- LAST: from the line's bottom edge down to a met3 track under the latch, up into the latch's pin
    set lx 112.7
    set px [expr {$XL + 19.535}]
    apply $M2V $R $lx 0.765 [expr {$YL + 0.3}]
    apply $V2 $R $lx 0.95
    apply $M3H $R 0.95 $lx $px
    apply $V2 $R $px 0.95
    apply $M2V $R $px 0.765 [expr {$YLT + 0.14}]
    apply $LB $R m3 [expr {$lx + 1.0}] 0.8 [expr {$lx + 1.5}] 1.1 LAST

    # ---- FREF_P: the port on a met1 stub at the line's input, down the left side, a met3 track to the latch
    set yin [expr {$YL + 6.28}]
    apply $LB $R m1 -0.9 [expr {$yin - 0.115}] 0.4 [expr {$yin + 0.115}] FREF_P 1
    apply $V1 $R -0.6 $yin
    apply $M2V $R -0.6 0.115 $yin
    apply $V2 $R -0.6 0.3
    set px [expr {$XL + 18.155}]
    apply $M3H $R 0.3 -0.6 $px
    apply $V2 $R $px 0.3
    apply $M2V $R $px 0.115 [expr {$YLT + 0.14}]

    # ---- code bits C0..C7: the latch's CI pins down to the bottom edge, each a port there
    set k 2
    foreach {n px} {C0 37.775 C1 45.175 C2 50.825 C3 34.5 C4 6.875 C5 24.825 C6 1.9 C7 8.7} {
        set x [expr {$XL + $px}]
        apply $M2V $R $x 0 [expr {$YLT + 0.14}]
        apply $LB $R m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.3 $n [expr {$k + [string index $n 1]}]
    }

    # ---- latch to the fine segment (SA, SAB): a via at the latch's pin, met3 up, met2 across into the fine
    # net, latch pin x, fine pin y (both from the parts' origins)
    foreach {n px fy} {SA0 39.545 1.50 SAB0 40.915 3.48 SA1 46.445 2.31 SAB1 47.815 3.84
                       SA2 53.805 3.12 SAB2 55.175 4.56 SA3 62.075 4.20 SAB3 60.705 4.92} {
        set x [expr {$XL + $px}]
        set y [expr {$YF + $fy}]
        apply $M2V $R $x [expr {$top - 0.1}] [expr {$top + 0.25}]
        apply $V2 $R $x [expr {$top + 0.25}]
        apply $M3V $R $x [expr {$top + 0.25}] $y
        apply $V2 $R $x $y 1
        apply $M2H $R $y $x [expr {$XF + 0.14}]
        apply $LB $R m3 [expr {$x - 0.15}] [expr {$y - 1.5}] [expr {$x + 0.15}] [expr {$y - 1.0}] $n
    }

    # ---- A and B: the select's met4 pins (its level-5 row, 85.96 and 87.22 up), on in its shielded channels (met4
    # VSS at 85.33, 86.59, 87.85) over the sense wires, up beside the fine segment (B first, a VSS shield between the
    # two rises) and met2 into its pins: from the select's via3 (x 115.38 and 115.02) both are 181.13 um long
    foreach {dy x2} {85.33 290.5 86.59 289.275 87.85 287.95} {
        apply $R m4 235.8 [expr {$YM + $dy - 0.15}] $x2 [expr {$YM + $dy + 0.15}]
    }
    apply $R m4 288.975 [expr {$YM + 86.44}] 289.275 [expr {$YM + 92.4}]
    # a small via3 stack: the rises sit between the sense wires' met3 and the fine segment's MIMs (capm.11)
    set V3S {{R x y} {
        apply $R m3 [expr {$x - 0.19}] [expr {$y - 0.32}] [expr {$x + 0.19}] [expr {$y + 0.32}]
        apply $R via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        apply $R m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]}}
    foreach {n ys xd} [list A 85.96 289.75 B 87.22 288.5] {
        set y0 [expr {$YM + $ys}]
        set y1 [expr {$YF + ($n eq "A" ? 1.86 : 2.76)}]
        apply $R m4 235.8 [expr {$y0 - 0.15}] $xd [expr {$y0 + 0.15}]
        apply $R m4 [expr {$xd - 0.15}] [expr {$y0 - 0.15}] [expr {$xd + 0.15}] [expr {$y1 + 0.15}]
        apply $V3S $R $xd $y1
        apply $V2 $R $xd $y1 1
        apply $M2H $R $y1 $xd [expr {$XF + 0.14}]
        apply $LB $R m4 240.0 [expr {$y0 - 0.15}] 240.5 [expr {$y0 + 0.15}] $n
    }

    # ---- FREF_DLY: the port on the fine segment's output pin
    apply $LB $R m2 [expr {$XF + 15.0}] [expr {$YF + 3.23}] [expr {$XF + 15.4}] [expr {$YF + 3.37}] FREF_DLY 10

    # ---- supplies: met2 spines at both sides, the parts' met1 rails run out to them
    set xr [expr {$XF + 16.0}]
    set ytop [expr {$YF + 6.84}]
    foreach {n xs} [list VSS -2.8 VDD -1.9 VSS $xr VDD [expr {$xr + 0.9}]] {
        apply $R m2 $xs 0.5 [expr {$xs + 0.5}] $ytop
    }
    apply $LB $R m2 -2.8 0.5 -2.3 1.0 VSS 12
    apply $LB $R m2 -1.9 0.5 -1.4 1.0 VDD 11
    # rail: its net, bottom y, from x, to x (both spines reached, a via at each of its own net)
    set rails [list VSS $YLT -3.0 [expr {$xr + 1.4}] VDD [expr {$YLT + 2.72}] -3.0 [expr {$xr + 1.4}] \
                    VDD $YL -3.0 0.5 VSS [expr {$YL + 2.72}] -3.0 0.5 VDD [expr {$YL + 11.11}] -3.0 0.5 \
                    VSS $YM -3.0 0.5 VDD [expr {$YM + 90.05}] -3.0 0.5 \
                    VSS $YF [expr {$XF + 15.0}] [expr {$xr + 1.4}] VDD [expr {$YF + 6.36}] [expr {$XF + 15.0}] [expr {$xr + 1.4}]]
    foreach {n y x1 x2} $rails {
        apply $R m1 $x1 $y $x2 [expr {$y + 0.48}]
        set xv [expr {$n eq "VSS" ? [list -2.55 [expr {$xr + 0.25}]] : [list -1.65 [expr {$xr + 1.15}]]}]
        foreach x $xv {
            if {$x > $x1 && $x < $x2} { apply $V1 $R $x [expr {$y + 0.24}] }
        }
    }
    units $u0
    select clear
}

# ---- `make layout`: every part and the cell, saved beside the caller, and the GDS
proc dtc_build {gds} {
    drc off
    foreach p {dtc_line dtc_mux dtc_fine dtc_latch dtc} { $p; save $p }
    gds write $gds
}
