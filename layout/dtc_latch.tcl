# ==============================================================================================================
# dtc_latch.tcl: Magic layout of the DTC's code latch and decoder (xschem/dtc_latch.sch), 34 kit cells in rows
# ==============================================================================================================
# Call `dtc_latch` in a Magic session with sky130A loaded; it creates the cell dtc_latch and draws it, the caller
# saves. Units um, origin at the lower-left corner. Three rows of the unithd site, the middle one flipped; taps at
# both ends and mid-row. Pins are reached by an mcon + via1 stack and a met2 drop to a met3 track; CI[*], FREF_P
# and LAST leave on met2 at the bottom edge, SE/SO/SA/SAB/EN on met2 at the top edge.
# The pin points below are the kit LEF's pin rectangles; the track heights were chosen once with a working script
# that checked their spacing (not part of the product); both are kept here as explicit coordinates.

proc dtc_latch {} {
    load dtc_latch
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    set units0 [lindex [units] 0]
    units internal
    set H 8.64                                  ;# top edge (bottom edge y = 0)

    # ---- drawing primitives (um in, the 0.005 um internal grid out)
    set R {{l x1 y1 x2 y2} {
        box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v*200)}}]; paint $l}}
    set C {{l x y hx hy} {
        box values {*}[lmap v [list [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]] \
                           {expr {round($v*200)}}]; paint $l}}

    # ---- placement: {row bottom y, v = flipped, cells left to right}; name=cell, ~ mirrors it (ha_1)
    set W {tap 0.46 fill_1 0.46 fill_2 0.92 fill_4 1.84 fill_8 3.68 inv_1 1.38 buf_1 1.38 conb_1 1.38 and2_1 2.3
           and3_1 2.3 or2_1 2.3 a21o_1 2.76 a211o_1 3.22 a31o_1 3.22 xor2_1 3.22 xnor2_1 3.22 ha_1 4.6
           dlxtp_1 5.52 dfrtp_1 9.2}
    set rows {
        {0.24 - {tap xirst=inv_1 xick=inv_1 xlat_7=dlxtp_1 xlat_6=dlxtp_1 xlat_5=dlxtp_1 xlat_4=dlxtp_1 tap
            xlat_3=dlxtp_1 xlat_2=dlxtp_1 xlat_1=dlxtp_1 xlat_0=dlxtp_1 tap}}
        {2.96 v {tap xnc5=inv_1 ~xinc_4=ha_1 ~xinc_3=ha_1 ~xinc_2=ha_1 ~xinc_1=ha_1 ~xinc_0=ha_1 tap xk1=or2_1
            xl0=and2_1 xl1=and2_1 xl2=and3_1 xtie=conb_1 xle=dfrtp_1 fill_1 tap fill_2 fill_2}}
        {5.68 - {tap xen3a=a21o_1 xen3=and2_1 xen1=a211o_1 xen2=a31o_1 fill_8 fill_8 fill_8 fill_4 fill_1 tap
            xsa_0=xnor2_1 xsab_0=xor2_1 xsa_1=xnor2_1 xsab_1=xor2_1 xsa_2=xnor2_1 xsab_2=xor2_1 xsa3=inv_1
            xsab3=buf_1 tap}}
    }
    foreach row $rows {
        lassign $row y flip cells
        set x 0.19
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
    #      {x y m}: met1 pin (via1 only), {x ^}: port stub from the track up to the top edge
    set nets {}
    # inputs: met2 straight down to the bottom edge
    lappend nets {CI[7] v {5.035 1.38}} {CI[6] v {10.555 1.38}} {CI[5] v {16.075 1.38}} {CI[4] v {21.595 1.38}} \
        {CI[3] v {27.575 1.38}} {CI[2] v {33.095 1.38}} {CI[1] v {38.615 1.38}} {CI[0] v {44.135 1.38}} \
        {FREF_P v {1.135 1.435}} {LAST v {2.515 1.435}}
    # LE flop: reset and clock from the input inverters, D tied high, LE to the eight latch gates
    lappend nets {RSTB 2.62 {1.535 2.215} {43.26 4.58 m}} {LCK 3.3 {2.915 2.215} {36.335 4.38}} \
        {ONE 3.98 {35.035 4.68} {37.715 4.86}} {LE 1.26 {45.05 3.795} {3.62 1.545} {9.14 1.545} {14.66 1.545} \
        {20.18 1.545} {26.16 1.545} {31.68 1.545} {37.2 1.545} {42.72 1.545}}
    # latch outputs: SO[*] also leave at the top edge; Q[2:0] to the incrementer and the decoder
    lappend nets {SO[4] 7.38 {8.7 2.3} {3.67 4.28} {8.7 6.84} {11.43 7.005} {3.64 7.185} {8.7 ^}} \
        {SO[3] 5.34 {14.22 2.3} {8.27 4.28} {8.17 6.84} {10.955 7.005} {1.9 6.85} {14.22 ^}} \
        {SO[2] 6.02 {19.74 2.3} {12.87 4.28} {7.48 6.84} {10.49 7.005} {2.57 6.85} {19.74 ^}} \
        {SO[1] 6.7 {25.26 2.3} {17.47 4.28} {6.875 6.84} {10.06 7.17} {3.165 6.84} {25.26 ^}} \
        {SO[0] 1.94 {31.24 2.3} {22.07 4.28} {22.07 ^}} {Q[2] 6.02 {36.76 2.3} {23.03 3.58} {39.375 6.9} \
        {32.935 6.9} {26.495 6.9} {42.595 6.9} {36.155 6.9} {29.715 6.9} {45.755 6.875} {46.925 6.85}} \
        {Q[1] 4.66 {42.28 2.3} {26.63 4.635} {30.32 4.175} {32.75 4.85}} \
        {Q[0] 0.58 {47.8 2.3} {25.81 4.635} {33.495 3.47 h}}
    # incrementer: the ha_1 ripple (mirrored cells, carry leftwards), SE[*] to the top edge
    lappend nets {C[1] 4.66 {18.43 3.58} {20.685 3.69}} {C[2] 4.66 {13.83 3.58} {16.085 3.69}} \
        {C[3] 4.66 {9.23 3.58} {11.485 3.69}} {C[4] 4.66 {4.63 3.58} {6.885 3.69}} \
        {C5 4.66 {2.285 3.69} {1.135 4.485}} {SE[4] 1.94 {6.37 3.69} {6.37 ^}} \
        {SE[3] 1.94 {10.97 3.69} {11.845 ^}} {SE[2] 5.34 {15.57 3.69} {15.57 ^}} \
        {SE[1] 5.34 {20.17 3.69} {20.17 ^}} {SE[0] 4.66 {24.77 3.69} {24.77 ^}}
    # slice decoder: K1 on a met1 jumper, LAT[*] to the xnor2/xor2 pairs, SA[*] and SAB[*] straight up
    lappend nets {NC5 3.98 {1.535 3.705} {28.955 4.48} {31.255 4.48} {33.7 4.68}} \
        {K1 m1 {27.51 4.48} {28.09 4.48}} {LAT[0] 5.34 {29.88 4.45} {27.23 6.855} {30.475 6.855}} \
        {LAT[1] 6.7 {32.18 4.45} {33.67 6.855} {36.915 6.855}} \
        {LAT[2] 5.34 {34.465 3.565} {40.11 6.855} {43.355 6.855}} {SA[3] ^ {46.155 7.655}} \
        {SA[2] ^ {41.39 7.72}} {SA[1] ^ {34.95 7.72}} {SA[0] ^ {28.51 7.72}} {SAB[3] ^ {47.81 7.69}} \
        {SAB[2] ^ {45.025 7.68}} {SAB[1] ^ {38.585 7.68}} {SAB[0] ^ {32.145 7.68}}
    # segment enables, straight up
    lappend nets {Q3U 8.06 {0.875 7.04} {4.575 6.88}} {EN[3] ^ {5.5 6.91}} {EN[2] ^ {9.19 7.68}} \
        {EN[1] ^ {5.93 7.75}}
    set lab {}
    foreach n $nets {
        set pts [lassign $n net ty]
        set xs {}
        foreach p $pts {
            lassign $p x y k
            lappend xs $x
            if {$y eq "^"} {
                apply $C via2 $x $ty 0.14 0.14; apply $C metal2 $x $ty 0.14 0.185
                apply $R metal2 [expr {$x-0.07}] $ty [expr {$x+0.07}] $H
                dict set lab $net [list metal2 [expr {$x-0.07}] [expr {$H-0.14}] [expr {$x+0.07}] $H]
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
            if {$net eq "LE"} {
                dict set lab LE [list metal3 [expr {$x1-0.17}] [expr {$ty-0.17}] $x1 [expr {$ty+0.17}]]
            }
        }
    }

    # ---- power: met1 rails over the cells' rails; met2 straps (via1 at both ends) join the VSS rails (y 0.24,
    #      5.68) and the VDD rails (2.96, 8.4)
    foreach y {0.24 2.96 5.68 8.4} { apply $R metal1 0.19 [expr {$y-0.24}] 48.49 [expr {$y+0.24}] }
    foreach s {{VSS 0.42 0.24 5.68} {VDD 48.26 2.96 8.4}} {
        lassign $s net x y1 y2
        apply $R metal2 [expr {$x-0.13}] [expr {$y1-0.16}] [expr {$x+0.13}] [expr {$y2+0.16}]
        foreach y [list $y1 $y2] { apply $C via1 $x $y 0.13 0.13 }
        dict set lab $net [list metal1 0.19 [expr {$y1-0.24}] 48.49 [expr {$y1+0.24}]]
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
    foreach {p y} {VSS 5.68 VDD 8.4} {
        box values 38 [expr {round(($y-0.24)*200)}] 9698 [expr {round(($y+0.24)*200)}]
        label $p c metal1
    }
    select clear
    units $units0
}
