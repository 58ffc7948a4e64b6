# ==============================================================================================================
# dtc_latch.tcl: Magic layout of the DTC's decoder, select latch and drivers (xschem/dtc_latch.sch), kit cells in rows
# ==============================================================================================================
# Call `dtc_latch` in a Magic session with sky130A loaded; it creates the cell dtc_latch and draws it, the caller
# saves. Units um, origin at the lower-left corner. Five rows of the unithd site, every other one flipped: the
# latch enable and the segment-enable latches, the decoder, the odd-tree and slice latches, the even-tree latches,
# and the ten select drivers (the top row, 29 um long, right of x 10.77, beside the delay line's end in the cell
# dtc); taps at both ends and mid-row. Pins are reached by an mcon + via1 stack and a met2 drop to a met3 track
# (0.68 um pitch); CI[*], FREF_P, LAST and EN[*] leave on met2 at the bottom edge, SE/SO/SA/SAB on met2 at the top
# edge, the slice selects right of every tree select (their met3 in layout/dtc.tcl rises clear of the others').
# The pin points are the kit LEF's pin rectangles; placement and tracks were chosen once with a working script that
# checked every spacing (not part of the product); both are kept here as explicit coordinates.

proc dtc_latch {} {
    load dtc_latch
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    set units0 [lindex [units] 0]
    units internal
    set H 14.08                                 ;# top edge (bottom edge y = 0)
    set XR 62.75                                ;# right end of the rails
    set X4 10.77                                ;# the top row (drivers) starts here

    # ---- drawing primitives (um in, the 0.005 um internal grid out)
    set R {{l x1 y1 x2 y2} {
        box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v*200)}}]; paint $l}}
    set C {{l x y hx hy} {
        box values {*}[lmap v [list [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]] \
                           {expr {round($v*200)}}]; paint $l}}

    # ---- placement: {row bottom y, v = flipped, first x, cells left to right}; name=cell, ~ mirrors it (ha_1)
    set W {tap 0.46 inv_1 1.38 conb_1 1.38 and2_1 2.3 and3_1 2.3 or2_1 2.3 a21o_1 2.76 a211o_1 3.22 a31o_1 3.22
           xnor2_1 3.22 ha_1 4.6 dlxtp_1 5.52 dlxbp_1 6.9 buf_4 2.76 dfrtp_4 10.58}
    set rows {
        {0.24 - 0.19 {tap xlen_1=dlxtp_1 xlen_2=dlxtp_1 xlen_3=dlxtp_1 tap xirst=inv_1 xick=inv_1 xtie=conb_1
            xle=dfrtp_4 tap}}
        {2.96 v 0.19 {tap xen3a=a21o_1 xen3=and2_1 xen1=a211o_1 xen2=a31o_1 tap xnc5=inv_1 ~xinc_4=ha_1 ~xinc_3=ha_1
            ~xinc_2=ha_1 tap ~xinc_1=ha_1 ~xinc_0=ha_1 xk1=or2_1 xl0=and2_1 tap xl1=and2_1 xl2=and3_1 xsa_0=xnor2_1
            xsa_1=xnor2_1 xsa_2=xnor2_1 tap}}
        {5.68 - 5.71 {tap xlso_4=dlxtp_1 xlso_3=dlxtp_1 xlso_2=dlxtp_1 xlso_1=dlxtp_1 xlso_0=dlxtp_1 tap
            xlsa_0=dlxbp_1 xlsa_1=dlxbp_1 tap xlsa_2=dlxbp_1 xlsa3=dlxbp_1 tap}}
        {8.4 v 7.55 {tap xlse_4=dlxtp_1 xlse_3=dlxtp_1 xlse_2=dlxtp_1 xlse_1=dlxtp_1 xlse_0=dlxtp_1 tap}}
        {11.12 - 10.77 {tap xdso_4=buf_4 xdse_4=buf_4 xdso_3=buf_4 xdse_3=buf_4 xdso_2=buf_4 tap xdse_2=buf_4
            xdso_1=buf_4 xdse_1=buf_4 xdso_0=buf_4 xdse_0=buf_4 tap}}
    }
    foreach row $rows {
        lassign $row y flip x cells
        foreach c $cells {
            lassign [split $c =] name cell
            if {$cell eq ""} { set cell $name; set name "" }
            set o [lindex {{} h v 180} [expr {($flip eq "v") * 2 + [string match ~* $name]}]]
            box values [expr {round($x*200)}] [expr {round($y*200)}] [expr {round($x*200)}] [expr {round($y*200)}]
            getcell sky130_fd_sc_hd__[expr {$cell eq "tap" ? "tapvpwrvgnd_1" : $cell}] {*}$o
            if {$name ne ""} { identify [string trimleft $name ~] }
            set x [expr {$x + [dict get $W $cell]}]
        }
    }

    # ---- signal nets: {net track pin ...}; track = met3 y, or v / ^ = met2 straight to the bottom / top edge, or
    #      m1 = a met1 jumper; pin = {x y}: li1 pin (mcon, via1, pads 0.26 x 0.32), {x y h}: pads turned,
    #      {x y m}: met1 pin (via1 only), {x ^} / {x v}: port stub from the track to the top / bottom edge,
    #      {x y j}: a met2 column from this track to the net's other track at y (LE runs on two tracks)
    set nets {
        {K1 m1 {39.47 4.48} {40.05 4.48}}
        {C5 m1 {13.095 4.485} {14.168 4.485}}
        {FREF_P v {18.155 1.435}}
        {LAST v {19.535 1.435}}
        {EN[1] v {5.94 2.3}}
        {EN[2] v {11.46 2.3}}
        {EN[3] v {16.98 2.3}}
        {SE[0] ^ {38.31 12.295}}
        {SE[1] ^ {32.79 12.295}}
        {SE[2] ^ {27.27 12.295}}
        {SE[3] ^ {21.29 12.295}}
        {SE[4] ^ {15.77 12.295}}
        {SO[0] ^ {35.55 12.295}}
        {SO[1] ^ {30.03 12.295}}
        {SO[2] ^ {24.05 12.295}}
        {SO[3] ^ {18.53 12.295}}
        {SO[4] ^ {13.01 12.295}}
        {SA[0] ^ {39.545 7.74}}
        {SA[1] ^ {46.445 7.74}}
        {SA[2] ^ {53.805 7.74}}
        {SAB[0] ^ {40.915 7.74}}
        {SAB[1] ^ {47.815 7.74}}
        {SAB[2] ^ {55.175 7.74}}
        {SA[3] ^ {62.075 7.74}}
        {SAB[3] ^ {60.705 7.74}}
        {LE 1.26 {32.045 1.42} {0.86 1.545} {6.38 1.545} {11.9 1.545} {30.3 8.06 j}}
        {LE 8.06 {28.46 6.985} {22.94 6.985} {17.42 6.985} {11.9 6.985} {6.38 6.985} {30.3 9.815} {24.78 9.815}
            {19.26 9.815} {13.74 9.815} {8.22 9.815} {34.44 6.985} {41.34 6.985} {48.7 6.985} {55.6 6.985} {30.3 1.26
            j}}
        {NC5 4.66 {13.495 3.705} {40.915 4.48} {43.675 4.48} {46.12 4.68}}
        {CI[4] 5.34 {24.355 6.82} {29.89 4.28} {6.875 4.52} {10.06 4.19} {3.165 4.52} {6.875 v}}
        {CI[5] 6.02 {18.835 6.82} {24.83 4.28} {7.48 4.52} {10.49 4.355} {2.57 4.51} {24.825 v}}
        {CI[2] 5.34 {35.45 3.58} {47.655 4.46} {50.875 4.46} {54.095 4.46} {56.91 6.82} {50.875 v}}
        {CI[6] 7.38 {13.315 6.82} {20.23 4.28} {8.17 4.52} {10.955 4.355} {1.9 4.51} {1.9 v}}
        {CI[7] 6.7 {7.795 6.82} {15.63 4.28} {8.7 4.52} {11.43 4.355} {3.71 4.48} {8.7 v}}
        {CI[0] 3.98 {37.77 4.635} {45.915 3.47 h} {37.775 v}}
        {CI[1] 3.3 {38.59 4.635} {42.81 4.48} {45.17 4.85} {45.175 v}}
        {CI[3] 6.02 {29.875 6.82} {34.49 4.28} {34.5 v}}
        {SAD[0] 6.02 {49.67 3.64} {35.75 6.82}}
        {RSTB 1.94 {18.555 2.215} {29 1.34 m}}
        {SAD[1] 6.7 {52.89 3.64} {42.65 6.82}}
        {SED[4] 8.74 {18.33 3.69} {9.635 9.98}}
        {LAT[2] 3.98 {46.885 3.565} {54.83 4.505}}
        {END[3] 2.62 {5.5 4.45} {13.315 1.38}}
        {SED[3] 3.98 {22.93 3.69} {15.155 9.98}}
        {LAT[1] 2.62 {44.6 4.45} {51.61 4.505}}
        {SED[2] 6.7 {27.53 3.69} {20.675 9.98}}
        {LAT[0] 1.94 {41.84 4.45} {48.39 4.505}}
        {SED[1] 7.38 {32.59 3.69} {26.195 9.98}}
        {SAD[2] 7.38 {56.11 3.64} {50.01 6.82}}
        {SED[0] 6.7 {37.19 3.69} {31.715 9.98}}
        {Q3U 4.66 {0.875 4.32} {4.575 4.48}}
        {END[1] 3.3 {5.93 3.61} {2.275 1.38}}
        {C[2] 3.3 {28.505 3.69} {25.79 3.58}}
        {ONE 0.58 {20.775 1.24} {23.455 1.06}}
        {C[3] 3.3 {23.445 3.69} {21.19 3.58}}
        {C[4] 3.3 {18.845 3.69} {16.59 3.58}}
        {C[1] 3.3 {33.105 3.69} {30.85 3.58}}
        {LCK 2.62 {19.935 2.215} {22.075 1.54}}
        {SEL[0] 10.78 {35.38 9.06} {36.81 12.315}}
        {SEL[1] 10.78 {29.86 9.06} {31.29 12.315}}
        {SEL[2] 10.78 {24.34 9.06} {25.77 12.315}}
        {END[2] 1.94 {9.19 3.68} {7.795 1.38}}
        {SEL[3] 10.78 {18.82 9.06} {19.79 12.315}}
        {SEL[4] 10.78 {13.3 9.06} {14.27 12.315}}
        {SOL[1] 10.1 {28.02 7.74} {28.53 12.315}}
        {SOL[0] 10.1 {33.54 7.74} {34.05 12.315}}
        {SOL[2] 10.1 {22.5 7.74} {22.55 12.315}}
        {SOL[3] 10.1 {16.98 7.74} {17.03 12.315}}
        {SOL[4] 10.1 {11.46 7.74} {11.51 12.315}}
    }
    set lab {}
    foreach n $nets {
        set pts [lassign $n net ty]
        set xs {}
        foreach p $pts {
            lassign $p x y k
            lappend xs $x
            if {$y eq "^" || $y eq "v"} {
                set ye [expr {$y eq "^" ? $H : 0}]
                apply $C via2 $x $ty 0.14 0.14; apply $C metal2 $x $ty 0.14 0.185
                apply $R metal2 [expr {$x-0.07}] [expr {min($ty,$ye)}] [expr {$x+0.07}] [expr {max($ty,$ye)}]
                dict set lab $net [list metal2 [expr {$x-0.07}] [expr {$y eq "^" ? $H-0.14 : 0}] [expr {$x+0.07}] \
                                       [expr {$y eq "^" ? $H : 0.14}]]
                continue
            }
            if {$k eq "j"} {
                foreach yy [list $y $ty] { apply $C via2 $x $yy 0.14 0.14; apply $C metal2 $x $yy 0.14 0.185 }
                apply $R metal2 [expr {$x-0.07}] [expr {min($y,$ty)}] [expr {$x+0.07}] [expr {max($y,$ty)}]
                continue
            }
            if {$k eq "h"} { lassign {0.16 0.13} hx hy } else { lassign {0.13 0.16} hx hy }
            if {$k ne "m"} { apply $C mcon $x $y 0.085 0.085; apply $C metal1 $x $y $hx $hy }
            if {$ty eq "m1"} continue
            apply $C via1 $x $y 0.13 0.13; apply $C metal2 $x $y $hx $hy
            set ye [expr {$ty eq "v" ? 0 : $ty eq "^" ? $H : $ty}]
            set hw [expr {abs($ye - $y) < 0.6 ? 0.14 : 0.07}]   ;# a short drop as wide as its pads (no notch)
            apply $R metal2 [expr {$x-$hw}] [expr {min($y,$ye)}] [expr {$x+$hw}] [expr {max($y,$ye)}]
            if {$ty eq "v"} {
                dict set lab $net [list metal2 [expr {$x-0.07}] 0 [expr {$x+0.07}] 0.14]
            } elseif {$ty eq "^"} {
                dict set lab $net [list metal2 [expr {$x-0.07}] [expr {$H-0.14}] [expr {$x+0.07}] $H]
            } else { apply $C via2 $x $ty 0.14 0.14; apply $C metal2 $x $ty 0.14 0.185 }
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.4)}]    ;# met3 area >= 0.24 um2
        if {$ty eq "m1"} { apply $R metal1 $x1 [expr {$y-0.16}] $x2 [expr {$y+0.16}] }
        if {[string is double $ty]} {
            apply $R metal3 [expr {$x1-0.17}] [expr {$ty-0.17}] [expr {$x2+0.17}] [expr {$ty+0.17}]
            if {$net eq "LE" && ![dict exists $lab LE]} {
                dict set lab LE [list metal3 [expr {$x1-0.17}] [expr {$ty-0.17}] $x1 [expr {$ty+0.17}]]
            }
        }
    }

    # ---- power: met1 rails over the cells' rails (the top one over the drivers' row only); met2 straps (a via1 at
    #      each rail) join the VSS rails (y 0.24, 5.68, 11.12) at the left and the VDD rails (2.96, 8.4, 13.84) at the right
    foreach y {0.24 2.96 5.68 8.4 11.12} { apply $R metal1 0.19 [expr {$y-0.24}] $XR [expr {$y+0.24}] }
    apply $R metal1 $X4 13.6 $XR $H
    set xv [expr {$XR - 0.23}]
    foreach s [list {VSS 0.42 0.24 11.12 {0.24 5.68 11.12}} [list VDD $xv 2.96 13.84 {2.96 8.4 13.84}]] {
        lassign $s net x y1 y2 ys
        apply $R metal2 [expr {$x-0.13}] [expr {$y1-0.16}] [expr {$x+0.13}] [expr {$y2+0.16}]
        foreach y $ys { apply $C via1 $x $y 0.13 0.13 }
        dict set lab $net [list metal1 0.19 [expr {$y1-0.24}] $XR [expr {$y1+0.24}]]
    }

    # ---- labels: the ports in the schematic's order, the inner net LE, the second rail of each supply
    set i 0
    foreach p {CI[7] CI[6] CI[5] CI[4] CI[3] CI[2] CI[1] CI[0] FREF_P LAST SE[4] SE[3] SE[2] SE[1] SE[0]
               SO[4] SO[3] SO[2] SO[1] SO[0] SA[3] SA[2] SA[1] SA[0] SAB[3] SAB[2] SAB[1] SAB[0]
               EN[3] EN[2] EN[1] VDD VSS LE} {
        lassign [dict get $lab $p] l x1 y1 x2 y2
        box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v*200)}}]
        label $p c $l
        if {$p ne "LE"} { port make [incr i] }
    }
    foreach {p y} {VSS 5.68 VSS 11.12 VDD 8.4 VDD 13.84} {
        box values [expr {round(($y > 13 ? $X4 : 0.19)*200)}] [expr {round(($y-0.24)*200)}] [expr {round($XR*200)}] \
                   [expr {round(($y+0.24)*200)}]
        label $p c metal1
    }
    select clear
    units $units0
}
