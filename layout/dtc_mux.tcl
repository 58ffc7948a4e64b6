# ==============================================================================================================
# dtc_mux.tcl: Magic layout of the DTC tap select (xschem/dtc_mux.sch)
# ==============================================================================================================
# Call `dtc_mux` in a Magic session with sky130A loaded; the caller saves.
# Units um, origin at the lower-left corner; tap column i spans i*3.6 .. (i+1)*3.6.
# Rows from the bottom: tap inverters, level 1, level 2, RE2/RO2, level 3,
# level 4, RE4/RO4, level 5, then A and B to the right edge; the select
# inverters and ties sit in a spine right of column 63. Gates are vertical
# (W along y), n below p. The odd tree is the mirror image of the even tree
# (column c <-> 63 - c), and in each node the b branch mirrors the a branch,
# so every node of a level is the same drawing and leaves at its midpoint.

proc dtc_mux {} {
    global env
    addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    load dtc_mux
    set units0 [lindex [units] 0]
    units internal
    set P 3.6                   ;# tap column pitch (floorplan interface)
    set XS 230.4                ;# spine (select inverters and ties) starts here
    set XI 231.9                ;# kit inverters: 1.3 um of well gap to the rows
    set XR 235.8                ;# right edge: SE[*], SO[*], A, B
    set TIE {SEB 234.1 SOB 234.6 SO 235.1 SE 235.635}

    # ---- drawing primitives (um in, internal 0.005 um grid out) ----
    set R {{lay x1 y1 x2 y2} {
        box values [expr {round($x1*200)}] [expr {round($y1*200)}] \
                   [expr {round($x2*200)}] [expr {round($y2*200)}]
        paint $lay}}
    # a square of side 2*h of each layer, centred on (x, y)
    set SQ {{R x y args} {
        foreach {lay h} $args {
            apply $R $lay [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]}}}
    # met1/via1/met2 landing: Magic's via1 is cut + enclosure (0.26), met1
    # stretched along x (tracks), met2 along y (verticals)
    set V1 {{R x y} {
        apply $R metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
        apply $R via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        apply $R metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]}}
    # met2/via2/met3 landing: via2 0.28 (cut + enclosure), met3 pad 0.33
    set V2 {{R x y} {
        apply $R metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
        apply $R via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        apply $R metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]}}
    # met3 VSS shield at y from the left VSS strap to x2
    set SH {{R V2 y x2} {
        apply $R metal3 0.065 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
        apply $V2 $R 0.23 $y}}
    # met3/via3/met4 landing on a 0.3 um track: met3 long along x, met4 pad 0.33 high
    set V3 {{R x y} {
        apply $R metal3 [expr {$x-0.25}] [expr {$y-0.165}] [expr {$x+0.25}] [expr {$y+0.165}]
        apply $R via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
        apply $R metal4 [expr {$x-0.2}] [expr {$y-0.165}] [expr {$x+0.2}] [expr {$y+0.165}]}}
    set LB {{R lay x1 y1 x2 y2 name} {
        apply $R $lay $x1 $y1 $x2 $y2
        label $name c $lay}}
    set PT {{R lay x1 y1 x2 y2 name} {
        apply $R $lay $x1 $y1 $x2 $y2
        label $name c $lay
        port make}}

    # ---- rails and taps of one row: VSS at y0, VDD at yt, nwell above yw ----
    set RAILS {{R y0 yt yw xw XR} {
        apply $R metal1 0 $y0 $XR [expr {$y0+0.48}]
        apply $R psd 0.3 [expr {$y0+0.125}] 230.1 [expr {$y0+0.405}]
        apply $R locali 0.3 [expr {$y0+0.125}] 230.1 [expr {$y0+0.405}]
        apply $R psc 0.45 [expr {$y0+0.18}] 229.95 [expr {$y0+0.35}]
        apply $R mcon 0.5 [expr {$y0+0.18}] 229.9 [expr {$y0+0.35}]
        apply $R metal1 0 [expr {$yt-0.48}] $XR $yt
        apply $R nwell 0 $yw $xw [expr {$yt+0.11}]
        apply $R nsd 0.3 [expr {$yt-0.405}] 230.1 [expr {$yt-0.075}]
        apply $R locali 0.3 [expr {$yt-0.405}] 230.1 [expr {$yt-0.075}]
        apply $R nsc 0.45 [expr {$yt-0.325}] 229.95 [expr {$yt-0.155}]
        apply $R mcon 0.5 [expr {$yt-0.325}] 229.9 [expr {$yt-0.155}]
        apply $R via1 0.1 [expr {$y0+0.11}] 0.36 [expr {$y0+0.37}]
        apply $R via1 0.6 [expr {$yt-0.37}] 0.86 [expr {$yt-0.11}]
        apply $R metal1 5.0 $y0 6.0 [expr {$y0+0.48}]
        label VSS c metal1
        apply $R metal1 5.0 [expr {$yt-0.48}] 6.0 $yt
        label VDD c metal1}}

    # ---- one diffusion column, gate at g, S/D contacts at g-oa and g+ob ----
    set DEV {{R g y1 y2 d dc oa ob} {
        apply $R $d [expr {$g-$oa-0.15}] $y1 [expr {$g+$ob+0.15}] $y2
        foreach x [list [expr {$g-$oa}] [expr {$g+$ob}]] {
            apply $R $dc [expr {$x-0.085}] [expr {$y1+0.06}] [expr {$x+0.085}] [expr {$y2-0.06}]}}}

    # ---- inverter row: tap inverters, RE2/RO2, RE4/RO4 ----
    # gates: list of {x net_in net_out ysrc side}: the drain is on the side
    # (+1 right, -1 left); returns {x y} of each output landing
    set INVROW {{R SQ V1 LB RAILS DEV y0 wn wp gates XS XR} {
        set nb [expr {$y0+1.06}]; set nt [expr {$nb+$wn}]
        set pb [expr {$nt+0.7}];  set pt [expr {$pb+$wp}]; set yt [expr {$pt+0.75}]
        apply $RAILS $R $y0 $yt [expr {$nt+0.35}] $XS $XR
        set outs {}
        foreach gx $gates {
            lassign $gx g nin nout ysrc sd
            # drain 0.29 um as the schematic's ad = W*0.29; source 0.5 um, so
            # its met1 to the rail clears the gate landing
            set oa [expr {$sd > 0 ? 0.43 : 0.215}]; set ob [expr {$sd > 0 ? 0.215 : 0.43}]
            apply $DEV $R $g $nb $nt ndiff ndc $oa $ob
            apply $DEV $R $g $pb $pt pdiff pdc $oa $ob
            # gate: poly through n and p, contact below n at the input landing
            apply $R poly [expr {$g-0.075}] [expr {$y0+0.945}] [expr {$g+0.075}] [expr {$pt+0.13}]
            apply $R poly [expr {$g-0.135}] [expr {$y0+0.615}] [expr {$g+0.135}] [expr {$y0+0.945}]
            apply $R pc [expr {$g-0.085}] [expr {$y0+0.695}] [expr {$g+0.085}] [expr {$y0+0.865}]
            apply $R locali [expr {$g-0.165}] [expr {$y0+0.695}] [expr {$g+0.165}] [expr {$y0+0.865}]
            apply $SQ $R $g [expr {$y0+0.78}] mcon 0.085
            apply $V1 $R $g [expr {$y0+0.78}]
            if {$ysrc ne ""} {
                apply $R metal2 [expr {$g-0.1}] $ysrc [expr {$g+0.1}] [expr {$y0+0.78}]
            }
            # sources to the rails on li + met1, drains joined on li + met1
            set xs [expr {$g-$sd*0.43}]; set xd [expr {$g+$sd*0.215}]
            foreach {a b r1 r2} [list $nb $nt [expr {$y0+0.2}] $nt $pb $pt $pb [expr {$yt-0.2}]] {
                apply $R locali [expr {$xs-0.085}] [expr {$a-0.02}] [expr {$xs+0.085}] [expr {$b+0.02}]
                apply $R mcon [expr {$xs-0.085}] [expr {$a+0.06}] [expr {$xs+0.085}] [expr {$b-0.06}]
                apply $R metal1 [expr {$xs-0.13}] $r1 [expr {$xs+0.13}] $r2
            }
            apply $R locali [expr {$xd-0.085}] [expr {$nb-0.02}] [expr {$xd+0.085}] [expr {$pt+0.02}]
            apply $R mcon [expr {$xd-0.085}] [expr {$nb+0.06}] [expr {$xd+0.085}] [expr {$nt-0.06}]
            apply $R mcon [expr {$xd-0.085}] [expr {$pb+0.06}] [expr {$xd+0.085}] [expr {$pt-0.06}]
            apply $R metal1 [expr {$xd-0.13}] $nb [expr {$xd+0.13}] $pt
            set yo [expr {$nt+0.35}]
            apply $V1 $R $xd $yo
            apply $LB $R metal1 [expr {$xd-0.13}] [expr {$yo-0.16}] [expr {$xd+0.13}] [expr {$yo+0.16}] $nout
            lappend outs [list $xd $yo]
        }
        return [list $yt $outs]}}

    # ---- TG row: one level of both trees, select inverters in the spine ----
    # ins: per tree (E O) a list of {x ysrc}; returns the row top and the
    # midpoint landings of the nodes per tree
    set TGROW {{R SQ V1 V2 V3 SH LB PT RAILS DEV y0 w lev ins names XS XI XR TIE} {
        set nb [expr {$y0+2.51}]; set nt [expr {$nb+$w}]
        set pb [expr {$nt+1.63}]; set pt [expr {$pb+$w}]; set yt [expr {$pt+2.44}]
        apply $RAILS $R $y0 $yt [expr {$nt+0.4}] $XS $XR
        # node tracks: levels 1-2 on met1 in the n-p gap with a VSS shield
        # between even and odd; levels 3-5 (29 to 115 um) on met3 over the p
        # row, even 0.63 um below its middle, odd 0.63 above, each between met3
        # VSS shields (0.24, 1.5, 2.76 um over the row's bottom): the p row is
        # alike over its height and the inputs from below end in the gap, so
        # a node and its mirror lie in the same surroundings turned over
        set m3 [expr {$lev >= 3}]
        if {$m3} {
            set trk [dict create E [expr {$pb+0.87}] O [expr {$pb+2.13}]]
            foreach dy {0.24 1.5 2.76} {apply $SH $R $V2 [expr {$pb+$dy}] $XS}
            # two met1 VSS lines in the n-p gap mirror the p-gate select tracks
            # SE and SO over the row's middle, which the odd track sees nearer
            foreach dy {0.275 0.675} {
                set y [expr {$pb-$dy}]
                apply $R metal1 0.07 [expr {$y-0.13}] $XS [expr {$y+0.13}]
                apply $R via1 0.1 [expr {$y-0.13}] 0.36 [expr {$y+0.13}]
            }
        } else {
            set trk [dict create E [expr {$nt+0.72}] O [expr {$nt+1.40}]]
            apply $R metal1 0.07 [expr {$nt+0.99}] $XS [expr {$nt+1.13}]
            apply $R metal1 0.07 [expr {$nt+0.93}] 0.39 [expr {$nt+1.19}]
            apply $R via1 0.1 [expr {$nt+0.93}] 0.36 [expr {$nt+1.19}]
        }
        set s [expr {$lev-1}]
        # select tracks: n gates below the n row, p gates above the p row
        # (0.4 um pitch): below, SO moved down to 0.14 um over the VSS rail and a
        # met1 VSS shield between it and SE; above, SEB, SO, SOB, SE, with SE
        # moved up to 0.14 um under the VDD rail, so SE and SO never lie side by
        # side and SEB and SOB once (the spine's inv_4 fixes the second and
        # third tracks of each group: its A and Y)
        set lo [dict create SO [expr {$y0+0.75}] SE [expr {$y0+1.435}] \
                            SEB [expr {$y0+1.835}] SOB [expr {$y0+2.235}]]
        set up [dict create SEB [expr {$yt-2.165}] SO [expr {$yt-1.765}] \
                            SOB [expr {$yt-1.365}] SE [expr {$yt-0.75}]]
        set ysh [expr {$y0+1.095}]
        apply $R metal1 0.07 [expr {$ysh-0.07}] [expr {$XR-0.5}] [expr {$ysh+0.07}]
        apply $R metal1 0.07 [expr {$ysh-0.13}] 0.39 [expr {$ysh+0.13}]
        apply $R via1 0.1 [expr {$ysh-0.13}] 0.36 [expr {$ysh+0.13}]
        set mids {}
        foreach t {E O} {
            set outs {}
            set n 0
            foreach in [dict get $ins $t] {
                lassign $in xi ysrc
                # branch a has its output right of its input, branch b is its
                # mirror: each node is symmetric about its midpoint
                set d [expr {$n % 2 ? -0.215 : 0.215}]
                set g [expr {$xi+$d}]; set xo [expr {$g+$d}]
                if {$n % 2 == 0} {set gn S${t}B; set gp S$t} else {set gn S$t; set gp S${t}B}
                # S/D 0.29 um, as the schematic's ad = W*0.29
                apply $DEV $R $g $nb $nt ndiff ndc 0.215 0.215
                apply $DEV $R $g $pb $pt pdiff pdc 0.215 0.215
                # shared input and output: li from n to p
                foreach x [list $xi $xo] {
                    apply $R locali [expr {$x-0.085}] [expr {$nb-0.02}] [expr {$x+0.085}] [expr {$pt+0.02}]
                }
                # n gate: contact below, li over all four select tracks (the same
                # strip for every TG), mcon on its own
                set c [dict get $lo $gn]
                apply $R poly [expr {$g-0.075}] [expr {$nb-0.11}] [expr {$g+0.075}] [expr {$nt+0.13}]
                apply $R poly [expr {$g-0.135}] [expr {$nb-0.44}] [expr {$g+0.135}] [expr {$nb-0.11}]
                apply $R pc [expr {$g-0.085}] [expr {$nb-0.36}] [expr {$g+0.085}] [expr {$nb-0.19}]
                apply $R locali [expr {$g-0.165}] [expr {$nb-0.36}] [expr {$g+0.165}] [expr {$nb-0.19}]
                apply $R locali [expr {$g-0.085}] [expr {$y0+0.665}] [expr {$g+0.085}] [expr {$nb-0.36}]
                apply $SQ $R $g $c mcon 0.085
                # p gate: contact above, li over the four tracks, mcon on its own
                set c [dict get $up $gp]
                apply $R poly [expr {$g-0.075}] [expr {$pb-0.13}] [expr {$g+0.075}] [expr {$pt+0.11}]
                apply $R poly [expr {$g-0.135}] [expr {$pt+0.11}] [expr {$g+0.135}] [expr {$pt+0.49}]
                apply $R pc [expr {$g-0.085}] [expr {$pt+0.24}] [expr {$g+0.085}] [expr {$pt+0.41}]
                apply $R locali [expr {$g-0.165}] [expr {$pt+0.24}] [expr {$g+0.165}] [expr {$pt+0.41}]
                apply $R locali [expr {$g-0.085}] [expr {$pt+0.19}] [expr {$g+0.085}] [expr {$yt-0.665}]
                apply $SQ $R $g $c mcon 0.085
                # input landing in the n-p gap, fed from below on met2
                set yi [expr {$nt+0.24}]
                apply $SQ $R $xi $yi mcon 0.085
                apply $V1 $R $xi $yi
                if {$ysrc ne ""} {
                    apply $R metal2 [expr {$xi-0.1}] $ysrc [expr {$xi+0.1}] $yi
                }
                # output onto the node track of its tree
                if {!$m3} {
                    apply $SQ $R $xo [dict get $trk $t] mcon 0.085
                } else {
                    set ys [expr {$pb+$w/2.0}]
                    apply $SQ $R $xo $ys mcon 0.085
                    apply $V1 $R $xo $ys
                    set yk [dict get $trk $t]
                    apply $R metal2 [expr {$xo-0.1}] [expr {min($ys,$yk)}] [expr {$xo+0.1}] [expr {max($ys,$yk)}]
                    apply $V2 $R $xo $yk
                }
                lappend outs $xo
                incr n
            }
            # node wires: TG output to TG output, leaving at the midpoint
            set c [dict get $trk $t]
            set ml {}
            foreach {xa xb} $outs {
                set k [llength $ml]
                set xm [expr {($xa+$xb)/2.0}]
                set nm [lindex [dict get $names $t] $k]
                set yn $c
                if {$m3} {
                    apply $LB $R metal3 [expr {$xa-0.165}] [expr {$c-0.165}] [expr {$xb+0.165}] [expr {$c+0.165}] $nm
                    if {$lev < 5} {
                        # the riser to the next row leaves from the even track's
                        # height in both trees: the odd node's met2 starts below
                        # its via, under the even track, as the even riser
                        # passes under the odd one
                        apply $V2 $R $xm $c
                        set yn [expr {[dict get $trk E]-0.185}]
                    } else {
                        # A and B leave by via3 at the mirror axis (115.2), A 0.18
                        # right of it, B 0.18 left: mirror images, and their
                        # met4 to the fine segment comes out of equal length
                        set xm [expr {$t eq "E" ? 115.38 : 115.02}]
                        apply $V3 $R $xm $c
                    }
                } else {
                    apply $LB $R metal1 [expr {$xa-0.15}] [expr {$c-0.13}] [expr {$xb+0.15}] [expr {$c+0.13}] $nm
                    apply $V1 $R $xm $c
                }
                lappend ml [list $xm $yn]
            }
            dict set mids $t $ml
        }
        # select tracks run from the left to their ties in the spine
        foreach {net xt} $TIE {
            foreach d [list $lo $up] {
                set c [dict get $d $net]
                apply $R metal1 1.2 [expr {$c-0.13}] [expr {$xt+0.16}] [expr {$c+0.13}]
                apply $V1 $R $xt $c
            }
            if {[string index $net end] eq "B"} {
                set c [dict get $lo $net]
                apply $LB $R metal1 1.2 [expr {$c-0.13}] 2.2 [expr {$c+0.13}] "$net\[$s\]"
            }
            set x1 [expr {$xt-0.13}]; set x2 [expr {$xt+0.13}]
            set y1 [dict get $lo $net]; set y2 [dict get $up $net]
            if {$net eq "SE"} {
                apply $PT $R metal2 [expr {$XR-0.3}] [expr {$y1-0.16}] $XR [expr {$y2+0.16}] "SE\[$s\]"
            } elseif {$net eq "SO"} {
                apply $R metal2 $x1 [expr {$y0+0.1}] $x2 [expr {$y2+0.16}]
                apply $PT $R metal2 $x1 [expr {$y0+0.1}] $XR [expr {$y0+0.4}] "SO\[$s\]"
            } else {
                apply $R metal2 $x1 [expr {$y1-0.16}] $x2 [expr {$y2+0.16}]
            }
        }
        # kit inv_4 for SEB (on the low tracks) and SOB (on the high tracks):
        # each drives two 233 um met1 tracks and 32 TG gates; the cell's A
        # strip lies under the second track (SE or SO), its Y strips under the
        # third (SEB or SOB), two mcon each; the tracks cross it on met1
        foreach {yc a y} [list [expr {$y0+0.24}] SE SEB [expr {$yt-2.96}] SO SOB] {
            foreach {cell dx} {sky130_fd_sc_hd__inv_4 0 sky130_fd_sc_hd__tapvpwrvgnd_1 2.3} {
                box values 0 0 0 0
                getcell $cell child 0 0 parent [format %.3fum [expr {$XI+$dx}]] [format %.3fum $yc]
            }
            set d [expr {$a eq "SE" ? $lo : $up}]
            foreach dx {0.485 1.3} {apply $SQ $R [expr {$XI+$dx}] [dict get $d $a] mcon 0.085}
            foreach dx {0.73 1.57} {apply $SQ $R [expr {$XI+$dx}] [dict get $d $y] mcon 0.085}
        }
        apply $R nwell $XS [expr {$yt-1.655}] [expr {$XI+0.1}] [expr {$yt+0.11}]
        # kit rails: VPWR of the low inverter up to VDD, VGND of the high one to VSS
        apply $V1 $R [expr {$XI+1.61}] [expr {$y0+2.96}]
        apply $V1 $R [expr {$XI+1.61}] [expr {$yt-0.24}]
        apply $R metal2 [expr {$XI+1.51}] [expr {$y0+2.96}] [expr {$XI+1.71}] [expr {$yt-0.24}]
        apply $V1 $R [expr {$XI+0.2}] [expr {$y0+0.24}]
        apply $V1 $R [expr {$XI+0.2}] [expr {$yt-2.96}]
        apply $R metal2 [expr {$XI+0.1}] [expr {$y0+0.24}] [expr {$XI+0.3}] [expr {$yt-2.96}]
        return [list $yt $mids]}}

    # ---- row 0: the 64 tap inverters ----
    # n 2.0: the tap's own inverter, ~5x the first cut (its mismatch was tens
    # of ps); p 4.0: 2x n. Odd taps drawn mirrored (drain to the left).
    set gates {}
    for {set i 0} {$i < 64} {incr i} {
        lappend gates [list [expr {$i*$P+1.8}] "T\[$i\]" "TB\[$i\]" "" [expr {$i % 2 ? -1 : 1}]]
    }
    lassign [apply $INVROW $R $SQ $V1 $LB $RAILS $DEV 0.0 2.0 4.0 $gates $XS $XR] yt outs
    # ports T[i]: met2, 0.3 wide, centred on the column, from the bottom edge
    for {set i 63} {$i >= 0} {incr i -1} {
        set x [expr {$i*$P+1.8}]
        apply $R metal2 [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.94
        apply $PT $R metal2 [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.3 "T\[$i\]"
    }
    set ins [dict create E {} O {}]
    set i 0
    foreach o $outs {
        dict lappend ins [expr {$i % 2 ? "O" : "E"}] $o
        incr i
    }

    # ---- rows 1..7: TG levels 1-5 and the two re-buffer rows ----
    set y0 [expr {$yt+0.3}]
    foreach {kind lev w wp} {
        tg  1 1.5 0     tg  2 1.5 0
        inv 2 2.0 4.0
        tg  3 3.0 0     tg  4 3.0 0
        inv 4 4.0 8.0
        tg  5 3.0 0
    } {
        # TG 1.5 n and p (levels 1-2): 2.3x the first cut, a short RC behind a
        #   strong inverter; TG 3.0 (levels 3-5): 2x, shared by 8 to 32 taps,
        #   the even/odd mismatch halves
        # RE2 2.0 / 4.0: re-buffer of a level-2 node, as the tap's own inverter
        # RE4 4.0 / 8.0: shared by 16 taps, drives level 5 and the fine slices
        # kit inv_4 (in TGROW): select complements, sized for their wires
        if {$kind eq "tg"} {
            set names {}
            foreach t {E O} {
                set l {}
                set nn [expr {[llength [dict get $ins $t]]/2}]
                for {set k 0} {$k < $nn} {incr k} {
                    lappend l [expr {$lev == 5 ? ($t eq "E" ? "A" : "B") : "$t$lev\[$k\]"}]
                }
                dict set names $t $l
            }
            lassign [apply $TGROW $R $SQ $V1 $V2 $V3 $SH $LB $PT $RAILS $DEV $y0 $w $lev $ins $names \
                         $XS $XI $XR $TIE] yt mids
            set pbl [expr {$y0+2.51+$w+1.63}]
            set ins $mids
        } else {
            set gates {}
            foreach t {E O} {
                set k 0
                foreach m [dict get $ins $t] {
                    lassign $m x ys
                    lappend gates [list $x "$t$lev\[$k\]" "R$t$lev\[$k\]" $ys \
                                       [expr {($t eq "E") == ($lev == 4) ? 1 : -1}]]
                    incr k
                }
            }
            lassign [apply $INVROW $R $SQ $V1 $LB $RAILS $DEV $y0 $w $wp $gates $XS $XR] yt outs
            set n [expr {[llength $outs]/2}]
            set ins [dict create E [lrange $outs 0 [expr {$n-1}]] O [lrange $outs $n end]]
        }
        set y0 [expr {$yt+0.3}]
    }

    # ---- outputs: A and B run on met4 from their via3 over their own level-5
    # tracks to the right edge, each between met4 VSS shields laid over the
    # met3 ones (via3 down to them at x 125, 150, 200, 225), as the tracks lie ----
    foreach dy {0.24 1.5 2.76} {
        set y [expr {$pbl+$dy}]
        apply $R metal4 114.2 [expr {$y-0.15}] $XR [expr {$y+0.15}]
        foreach x {125.0 150.0 200.0 225.0} {apply $V3 $R $x $y}
    }
    foreach t {E O} net {A B} {
        lassign [lindex [dict get $ins $t] 0] xm ys
        set y [expr {$pbl + ($t eq "E" ? 0.87 : 2.13)}]
        apply $R metal4 [expr {$xm-0.2}] [expr {$y-0.15}] $XR [expr {$y+0.15}]
        apply $PT $R metal4 [expr {$XR-0.3}] [expr {$y-0.15}] $XR [expr {$y+0.15}] $net
    }

    # ---- VDD / VSS straps tying the rows' rails at the left edge ----
    apply $R metal2 0.1 0 0.36 $yt
    apply $R metal2 0.6 0.5 0.86 $yt
    apply $PT $R metal1 0 0 1.0 0.48 VSS
    apply $PT $R metal1 0 [expr {$yt-0.48}] 1.0 $yt VDD
    units $units0
}
