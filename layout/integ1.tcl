proc ongrid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [ongrid [expr {min($x0, $x1)}]]um [ongrid [expr {min($y0, $y1)}]]um \
        [ongrid [expr {max($x0, $x1)}]]um [ongrid [expr {max($y0, $y1)}]]um
    paint $layer
}

# via stack between metal levels lo and hi (1 = m1 ... 5 = m5), pads sized for one cut
proc stack {x y lo hi} {
    set pads {0 0.34 0.38 0.5 0.5 1.6}
    set cuts {0 0.26 0.28 0.32 1.18}
    for {set level $lo} {$level <= $hi} {incr level} {
        set half [expr {[lindex $pads $level] / 2.0}]
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set half [expr {[lindex $cuts $level] / 2.0}]
        rect v$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc pin {net index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make $index
}

# gencell puts the lower left corner of the bounding box at the box.
# the instance is deleted and placed again by its origin
proc device {name generator params x y {transform {}}} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$params
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [ongrid $x]um [ongrid $y]um {*}$transform
    identify $name
}

# metal1 only on the left and right sides of the ring, so that metal1 wires can cross the other two
proc ring {xa ya xb yb tap contact} {
    lassign [lsort -real [list $xa $xb]] x0 x1
    lassign [lsort -real [list $ya $yb]] y0 y1
    set width 0.41
    set inset 0.6
    set half [expr {$width / 2.0}]
    foreach layer [list $tap li] {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
        rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
        rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
    }
    foreach y [list [expr {$y0 + $half}] [expr {$y1 - $half}]] {
        rect $contact [expr {$x0 + $inset}] [expr {$y - 0.085}] [expr {$x1 - $inset}] [expr {$y + 0.085}]
    }
    foreach x [list [expr {$x0 + $half}] [expr {$x1 - $half}]] {
        rect $contact [expr {$x - 0.085}] [expr {$y0 + $inset}] [expr {$x + 0.085}] [expr {$y1 - $inset}]
        rect m1 [expr {$x - 0.145}] [expr {$y0 + $inset - 0.1}] [expr {$x + 0.145}] [expr {$y1 - $inset + 0.1}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 + $inset}] [expr {$x + 0.085}] [expr {$y1 - $inset}]
    }
}

# metal3 patch tied to vss buses at the given heights, between a metal4 wire and the metal2 below
proc screen {x y0 y1 taps} {
    rect m3 [expr {$x - 0.6}] $y0 [expr {$x + 0.6}] $y1
    foreach y $taps {
        stack $x $y 2 3
    }
}

proc draw_sc1 {} {
    set ports {inp inn refp refn vcm vcmi tpp tpn sump sumn outp outn p1 p1b p2 p2b
               s1 s1b z1 z1b fbp fbpb fbn fbnb vdd vss}
    set left_ports {inp vcm refp refn outp vcmi tpp sump p1 p1b p2 p2b s1 s1b z1 z1b fbp fbpb fbn fbnb}
    set right_ports {inn outn tpn sumn}
    set mirror {inp inn inn inp refp refn refn refp tpp tpn tpn tpp sump sumn sumn sump
                outp outn outn outp bp_p bp_n bp_n bp_p vcm vcm vcmi vcmi}

    # track gap in a channel, screen between columns, column and row pitch, half width of the centre channel
    set gap 0.5
    set screen 1.4
    set px [expr {15.95 + 2 * $gap + $screen}]
    set centre [expr {8.4 + $gap}]
    set py 13.0
    set edge [expr {-($centre + 3 * $px) - 6.445}]
    set bottom_edge [expr {-$py - 5.715}]
    set top_edge [expr {4 * $py + 5.715}]
    set pitch 1.5

    # switch rows, p half from the cell edge inwards
    set blocks [list \
        -1 [expr {$bottom_edge - 1.8}] {outp outn bp_p bp_n vcm refp refn inp} {s1 s1b z1 z1b fbp fbpb fbn fbnb} {
            pfet Sin_p 17 0.35 inp bp_p s1b
            pfet Scal_p 17 0.35 vcm bp_p z1b
            pfet Sfbp_p 17 0.35 refp bp_p fbpb
            pfet Sfbn_p 17 0.35 refn bp_p fbnb
            nfet Sin_p 11 0.15 inp bp_p s1
            nfet Scal_p 11 0.15 vcm bp_p z1
            nfet Sfbp_p 11 0.15 refp bp_p fbp
            nfet Sfbn_p 11 0.15 refn bp_p fbn
        } \
        1 [expr {$top_edge + 1.8}] {sump shield_a sumn shield_b tpp tpn vcmi} {p1 p1b p2 p2b} {
            pfet Stop_vcmi_p 15 0.35 vcmi tpp p1b
            pfet Stop_sum_p 15 0.35 tpp sump p2b
            nfet Stop_vcmi_p 2 0.15 vcmi tpp p1
            nfet Stop_sum_p 2 0.15 tpp sump p2
        }]
    foreach {side start levels clocks devices} $blocks {
        foreach net $levels {
            dict set bus $net [expr {$start + $side * [lsearch $levels $net] * $pitch}]
            dict set widths $net 0.5
        }
    }
    # inp and inn share a level, one on each side
    dict set bus inn [dict get $bus inp]
    dict set widths inn 0.5

    # lower and upper pair of each core column
    set groups {{ci_p ci_n} {cs_p cs_n} {ci_n ci_p} {ci_p ci_n} {cs_n cs_p} {ci_n ci_p}}
    set plate_top {cs_p tpp cs_n tpn ci_p sump ci_n sumn}
    set plate_bottom {cs_p bp_p cs_n bp_n ci_p outp ci_n outn}
    set unit [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set unit w 11.03
    dict set unit l 11.03

    # unit geometry as the generator draws it for w = l = 11.03 (metal3 to +-6.445, top plate from -6.05,
    # bottom contact strip from 5.945), in the frame of an unmirrored unit
    set tracks [list t_far [list [expr {-7.5 - $gap}] [expr {-7.0 - $gap}]] t_near {-7.0 -6.5} \
                    b_near {6.945 7.545} b_far [list [expr {7.545 + $gap}] [expr {8.145 + $gap}]]]
    foreach sign {1 -1} {
        set transform [expr {$sign > 0 ? {} : {h}}]
        for {set k 0} {$k < 4} {incr k} {
            set column [expr {$sign > 0 ? $k - 1 : 6 - $k}]
            set origin [expr {-($centre + (3 - $k) * $px)}]
            for {set row -1} {$row <= 4} {incr row} {
                set y [expr {$row * $py}]
                device C_${column}_[expr {$row + 1}] sky130_fd_pr__cap_mim_m3_1 $unit [expr {$sign * $origin}] $y $transform
                if {$k == 0 || $row < 0 || $row > 3} {
                    rect m4 [expr {$sign * ($origin + 4.5)}] [expr {$y - 1}] [expr {$sign * ($origin + 6.0)}] [expr {$y + 1}]
                    continue
                }
                set upper [expr {$row >= 2}]
                set top_reach [lindex [dict get $tracks [expr {$upper ? "t_near" : "t_far"}]] 0]
                set bottom_reach [lindex [dict get $tracks [expr {$upper ? "b_far" : "b_near"}]] 1]
                rect m4 [expr {$sign * ($origin + $top_reach)}] [expr {$y - 1}] [expr {$sign * ($origin - 6.0)}] [expr {$y + 1}]
                rect m3 [expr {$sign * ($origin + 6.0)}] [expr {$y - 1}] [expr {$sign * ($origin + $bottom_reach)}] [expr {$y + 1}]
            }

            # dummy ring
            set next [expr {$k < 3 ? $origin + $px : -$origin}]
            rect m4 [expr {$sign * ($origin + 5.945)}] [expr {-$py - 1}] [expr {$sign * ($next - 6.05)}] [expr {-$py + 1}]
            rect m3 [expr {$sign * ($origin + 6.0)}] [expr {4 * $py - 1}] [expr {$sign * ($next - 6.0)}] [expr {4 * $py + 1}]

            # screen between the bottom plate tracks and the next column's top plate tracks
            if {$k == 1 || $k == 2} {
                set xs [expr {$origin + 8.145 + $gap + (0.305 + $screen) / 2.0}]
                rect m4 [expr {$sign * ($xs - 0.35)}] [expr {-$py - 1}] [expr {$sign * ($xs + 0.35)}] [expr {4 * $py + 1}]
            }
            if {$k == 0} {
                rect m3 [expr {$sign * ($origin + 4.985)}] [expr {-$py}] [expr {$sign * ($origin + 6.445)}] [expr {4 * $py}]
                continue
            }

            # plate tracks
            set pair [lindex $groups $column]
            foreach {track net start} [list \
                    t_far [dict get $plate_top [lindex $pair 0]] -1 \
                    t_near [dict get $plate_top [lindex $pair 1]] [expr {2 * $py - 1}] \
                    b_near [dict get $plate_bottom [lindex $pair 0]] [expr {$py + 1}] \
                    b_far [dict get $plate_bottom [lindex $pair 1]] [expr {3 * $py + 1}]] {
                lassign [dict get $tracks $track] left right
                set xa [expr {$sign * ($origin + $left)}]
                set xb [expr {$sign * ($origin + $right)}]
                set x [expr {($xa + $xb) / 2.0}]
                set end [dict get $bus $net]
                if {[string index $track 0] eq "t"} {
                    rect m4 $xa $start $xb [expr {$end + 0.25}]
                    stack $x $end 2 4
                    # screen where a top plate track crosses the summing node buses
                    if {$net in {tpp tpn}} {
                        screen $x [expr {[dict get $bus sump] - 0.6}] [expr {[dict get $bus shield_b] + 0.25}] \
                            [list [dict get $bus shield_a] [dict get $bus shield_b]]
                    }
                } else {
                    rect m3 $xa $start $xb [expr {$end - 0.3}]
                    stack $x $end 2 3
                }
                dict lappend reach $net $x
            }
        }
    }

    # switches, nmos at the centre and pmos at the edges
    set extents {}
    foreach {side start levels clocks devices} $blocks {
        set wmax 0
        foreach {type name w l source drain gate} $devices {
            set wmax [expr {max($wmax, $w)}]
        }
        set last [dict get $bus [lindex $levels end]]
        set near_outer [expr {$last + $side * ("sump" in $levels ? 1.7 : 0.8)}]
        set near [expr {$near_outer + $side * 1.31}]
        set far_outer [expr {$near + $side * ($wmax + 1.31)}]
        set clock0 [expr {$far_outer + $side * 0.8}]
        lappend extents [expr {$clock0 + $side * ([llength $clocks] - 1) * 0.8 + $side * 1.0}]
        foreach net $clocks {
            dict set bus $net [expr {$clock0 + $side * [lsearch $clocks $net] * 0.8}]
            dict set widths $net 0.4
        }

        set count [llength [lsearch -all $devices pfet]]
        set first(pfet) [expr {$edge + 3.0}]
        set first(nfet) [expr {-1.0 - 2.0 * ($count - 1)}]
        foreach sign {1 -1} {
            array set slot [array get first]
            foreach {type name w l source drain gate} $devices {
                set x [expr {$sign * $slot($type)}]
                set slot($type) [expr {$slot($type) + 2.0}]
                if {$sign < 0} {
                    lassign [list [dict get $mirror $drain] [dict get $mirror $source]] source drain
                    set name [string map {_p _n} $name]
                }
                set params [sky130::sky130_fd_pr__${type}_01v8_lvt_defaults]
                dict set params w $w
                dict set params l $l
                dict set params guard 0
                device X${name}_[string map {fet mos} $type] sky130_fd_pr__${type}_01v8_lvt $params \
                    $x [expr {$near + $side * $w / 2.0}]

                # drain, source and gate
                set inner [expr {$l / 2.0 + 0.21}]
                set far [expr {$near + $side * $w}]
                foreach {net xa xb} [list $source [expr {$x - $inner - 0.34}] [expr {$x - $inner}] \
                                          $drain [expr {$x + $inner}] [expr {$x + $inner + 0.34}]] {
                    set xc [expr {($xa + $xb) / 2.0}]
                    set y [dict get $bus $net]
                    if {$net in {sump sumn}} {
                        # the summing nodes pass the other buses on metal4 over a screen
                        set yd [expr {$last + 1.0}]
                        rect m1 $xa $far $xb $yd
                        stack $xc $yd 1 4
                        rect m4 [expr {$xc - 0.2}] $y [expr {$xc + 0.2}] $yd
                        stack $xc $y 2 4
                        screen $xc [expr {[dict get $bus shield_b] - 0.25}] [expr {$last + 0.3}] \
                            [list [dict get $bus shield_b]]
                    } else {
                        rect m1 $xa $far $xb [expr {$y - $side * 0.17}]
                        stack $xc $y 1 2
                    }
                    dict lappend reach $net $xc
                }
                rect m1 [expr {$x - 0.115}] [expr {$far + $side * 0.25}] [expr {$x + 0.115}] [dict get $bus $gate]
                stack $x [dict get $bus $gate] 1 2
                dict lappend reach $gate $x

                # the unused near gate contact alone is under the metal1 minimum area
                rect m1 [expr {$x - 0.145}] [expr {$near - $side * 0.3}] [expr {$x + 0.145}] [expr {$near - $side * 0.6}]
            }

            set xa [expr {$sign * ($first(pfet) - 1.61)}]
            set xb [expr {$sign * ($first(pfet) + 2.0 * ($count - 1) + 1.61)}]
            ring $xa $near_outer $xb $far_outer nsd nsc
            rect nwell [expr {$xa - $sign * 0.25}] [expr {$near_outer - $side * 0.25}] \
                [expr {$xb + $sign * 0.25}] [expr {$far_outer + $side * 0.25}]
            stack [expr {$xa + $sign * 0.205}] [expr {($near_outer + $far_outer) / 2.0}] 1 5
        }
        set xa [expr {$first(nfet) - 1.61}]
        ring $xa $near_outer [expr {-$xa}] $far_outer psd psc

        # substrate ring to the dummy ring
        foreach sign {1 -1} {
            set x [expr {$sign * ($xa + 0.205)}]
            set y [expr {($near_outer + $far_outer) / 2.0}]
            stack $x $y 1 3
            rect m3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$side > 0 ? $top_edge - 0.5 : $bottom_edge + 0.5}]
            if {$side > 0} {
                lappend screen_taps $x
            }
        }
    }

    # buses and clocks, out to the edge for ports
    dict for {net xs} $reach {
        set y [dict get $bus $net]
        set half [expr {[dict get $widths $net] / 2.0}]
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set index [expr {[lsearch $ports $net] + 1}]
        if {$net in $left_ports} {
            set xa $edge
            pin $net $index m2 $xa [expr {$y - $half}] [expr {$xa + 1.0}] [expr {$y + $half}]
        } elseif {$net in $right_ports} {
            set xb [expr {-$edge}]
            pin $net $index m2 [expr {$xb - 1.0}] [expr {$y - $half}] $xb [expr {$y + $half}]
        }
        rect m2 $xa [expr {$y - $half}] $xb [expr {$y + $half}]
    }

    # vss buses beside the summing node buses
    foreach net {shield_a shield_b} {
        set y [dict get $bus $net]
        rect m2 $edge [expr {$y - 0.25}] [expr {-$edge}] [expr {$y + 0.25}]
        foreach x $screen_taps {
            stack $x $y 2 3
        }
    }

    # vdd ring
    lassign $extents bottom top
    foreach sign {1 -1} {
        rect m5 [expr {$sign * $edge}] $bottom [expr {$sign * ($edge + 5.0)}] $top
    }
    rect m5 $edge $bottom [expr {-$edge}] [expr {$bottom + 2.0}]
    rect m5 $edge [expr {$top - 2.0}] [expr {-$edge}] $top
    pin vdd [expr {[lsearch $ports vdd] + 1}] m5 $edge $bottom [expr {$edge + 5.0}] [expr {$bottom + 2.0}]
    pin vss [expr {[lsearch $ports vss] + 1}] m3 $edge [expr {$py - 1}] [expr {$edge + 1.0}] [expr {$py + 1}]
}

proc draw_ota1 {} {
    # inner nets that the benches probe keep their names through extraction
    set ::probed {x2 tail r1 r2 rtail pbst a1 a2}
    set ports {vip vin vop von vcm ibias boost cmc p1 p1b p2 p2b vdd vss}
    set pairs {a1 a2 vop von vip vin boost x2 r1 r2 na nb cb1t cb2t cb1b cb2b}
    foreach {left right} $pairs {
        dict set mirror $left $right
        dict set mirror $right $left
    }
    set generators {n nfet_01v8 nl nfet_01v8_lvt pl pfet_01v8_lvt}

    # rows from the bottom, each slot as name type finger_width l nf source drain gate
    set dn {XDn n 8 2 1 vss vss vss}
    set dp {XDp pl 8 2 1 vdd vdd vdd}
    set dl {XDl pl 2 1 1 vdd vdd vdd}
    set lb1 {XMLB1 pl 2 1 1 vdd a1 pbst}
    set lb2 {XMLB2 pl 2 1 1 vdd a2 pbst}
    set rows [list \
        n [list {XMr1 n 4 2 1 rtail r1 vip} $dn {XM1 n 8 2 2 tail a1 vip} {XM2 n 8 2 2 tail a2 vin} \
               {XM2 n 8 2 2 tail a2 vin} {XM1 n 8 2 2 tail a1 vip} $dn {XMr2 n 4 2 1 rtail r2 vin}] \
        n {{XMtb1 n 2 0.5 2 vss tail boost} {XMtb2 n 2 0.5 2 vss tail x2} {XMrt0 n 2.5 2 1 vss rtail ibias}
           {XMt0 n 2.5 2 4 vss tail ibias} {XDt n 2.5 2 1 vss vss vss}
           {XMtb2 n 2 0.5 2 vss tail x2} {XMtb1 n 2 0.5 2 vss tail boost}} \
        n {{XMs1 n 2.5 2 7 vss vop ibias} {XMsb11 n 2 0.5 6 vss vop boost} {XMsb12 n 2 0.5 6 vss vop x2}
           {XMb0 n 2.5 2 4 vss ibias ibias} {XMsb21 n 2 0.5 6 vss von boost} {XMsb22 n 2 0.5 6 vss von x2}
           {XMs2 n 2.5 2 7 vss von ibias}} \
        n {{XMcm n 2.5 2 1 vss pcm cmc} {XS2n nl 0.5 0.15 1 cmc cb1b p2} {XS6n nl 0.5 0.15 1 ibias cb1b p1}
           {XS1n nl 0.5 0.15 1 vop cb1t p2} {XS5n nl 0.5 0.15 1 vcm cb1t p1} {XDx1 n 2 0.5 1 vss boost boost}
           {XMx1 n 2 0.5 1 vss pbst boost} {XNk1 n 2 0.5 1 boost vdd kg} {XNa n 1 1 1 vss na na}
           {XNa1 n 1 1 4 vss x2 na} {XNa1d n 0.5 2 1 vss x2 na} {XNc1 n 2 0.5 1 vss nk nk} {XNk0 n 1.5 8 1 vss pk ibias}
           {XNc2 n 2 0.5 1 nk kg kg} {XNb1d n 0.5 2 1 vss boost nb} {XNb1 n 1 1 4 vss boost nb} {XNb n 1 1 1 vss nb nb}
           {XNk2 n 2 0.5 1 x2 vdd kg} {XMx2 n 2 0.5 1 vss pbst x2} {XDx2 n 2 0.5 1 vss x2 x2}
           {XS7n nl 0.5 0.15 1 vcm cb2t p1} {XS3n nl 0.5 0.15 1 von cb2t p2} {XS8n nl 0.5 0.15 1 ibias cb2b p1}
           {XS4n nl 0.5 0.15 1 cmc cb2b p2} {XMcmf n 2.5 2 1 vss pcm ibias}} \
        p [list {XS1p pl 0.5 0.35 1 vop cb1t p2b} {XS5p pl 0.5 0.35 1 vcm cb1t p1b} {XPa pl 2 1 1 vdd r1 r1} \
               {XPa1 pl 2 1 4 vdd boost r1} {XPa2 pl 2 1 1 vdd na r1} $dl $lb1 $lb2 $lb1 \
               {XPk pl 2 1 1 vdd pk pk} {XPbst pl 2 1 2 vdd pbst pbst} {XPk1 pl 2 1 1 vdd kg pk} \
               $lb2 $lb1 $lb2 $dl {XPb2 pl 2 1 1 vdd nb r2} {XPb1 pl 2 1 4 vdd x2 r2} \
               {XPb pl 2 1 1 vdd r2 r2} {XS7p pl 0.5 0.35 1 vcm cb2t p1b} {XS3p pl 0.5 0.35 1 von cb2t p2b}] \
        p [list {XMo1 pl 6 1 5 vdd vop a1} $dp {XML1 pl 8 2 2 vdd a1 pcm} {XPcm pl 8 2 2 vdd pcm pcm} \
               {XML2 pl 8 2 2 vdd a2 pcm} $dp {XMo2 pl 6 1 5 vdd von a2}]]

    # slots left to right about the axis
    set gap 0.5
    set track_pitch 0.6
    set spine_pitch 0.9
    set placed {}
    set drop_places {}
    set summing_drops {}
    set channels {}
    set widest 0
    foreach {type slots} $rows {
        set total 0
        foreach slot $slots {
            set total [expr {$total + [slot_width $slot $gap]}]
        }
        set widest [expr {max($widest, $total)}]
        set x [expr {-$total / 2.0}]
        set row {}
        set risers {}
        foreach slot $slots {
            lassign $slot name kind w l nf source drain gate
            set width [slot_width $slot $gap]
            lappend row [concat $slot $x $width]
            lassign [riser_places $x $width] xs xd xg
            # a summing node's gate riser sits between its own source and drain risers
            if {$gate in {vip vin}} {
                lassign [list $xd $xg] xg xd
            }
            lappend risers $source $xs $drain $xd $gate $xg
            if {$name eq "XDn"} {
                lappend drop_places [expr {$x + $width / 2.0}]
            }
            set x [expr {$x + $width}]
        }
        # the summing nodes leave through the bottom edge over the pair's end dummies
        if {"vip" in $risers} {
            set summing_drops [list vip [lindex $drop_places 0] vin [lindex $drop_places 1]]
            lappend risers {*}$summing_drops
        }
        lappend placed $row
        lappend channels $risers
    }

    # the tail comes down to the pair's channel under the fixed tail's drain riser, with no spine
    # that would pass the replica pair and the summing node drops on one side only
    foreach slot [lindex $placed 1] {
        lassign $slot name kind w l nf source drain gate x width
        if {$name eq "XMt0"} {
            set link_x [lindex [riser_places $x $width] 1]
        }
    }
    lset channels 0 [concat [lindex $channels 0] [list tail $link_x]]
    set ring_inner [expr {$widest / 2.0 + 0.8}]
    set ring_outer [expr {$ring_inner + 0.41}]

    # capacitors and resistors from the axis outwards, left half; the right half is mirrored
    set cap_b [expr {-(0.75 + 3.355)}]
    set cap_a [expr {$cap_b - 3.355 - 1.6 - 4.39}]
    set res_x [expr {$cap_a - 4.39 - 1.6 - 1.535}]
    set miller 21
    set miller_half [expr {$miller / 2.0 + 0.93}]
    set cap_c [expr {$res_x - 1.535 - 1.6 - $miller_half}]
    set drops [list a1 [expr {$cap_c - 6.0}] m4 vop $res_x m3 cmc [expr {$cap_a - 2.0}] m4 \
                   vop [expr {$cap_a + 3.5}] m3 cb1t [expr {$cap_b - 1.5}] m4 cb1b [expr {$cap_b + 2.4}] m3]
    set cap_risers {}
    foreach {net x layer} $drops {
        lappend cap_risers $net $x
        set right [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}]
        lappend cap_risers $right [expr {-$x}]
    }
    lappend channels $cap_risers
    set core [expr {max($ring_outer + 0.25, -($cap_c - $miller_half))}]

    # spines at the sides for nets that leave their channel or are ports
    set seen {}
    foreach risers $channels {
        foreach net [lsort -unique [dict keys $risers]] {
            dict incr seen $net
        }
    }
    set spined {}
    dict for {net count} $seen {
        if {($count > 1 || $net in $ports) && ![dict exists $summing_drops $net] && $net ne "tail"} {
            lappend spined $net
        }
    }
    set spine_x {}
    set index 0
    foreach {left right} $pairs {
        if {$left in $spined} {
            dict set spine_x $left [expr {-($core + 1.5 + $index * $spine_pitch)}]
            dict set spine_x $right [expr {$core + 1.5 + $index * $spine_pitch}]
            incr index
        }
    }

    # single nets outside the pairs. vss and vdd run on both sides, vss to screen the pairs from
    # the single nets and vdd to screen cmc, which is kept on the side away from the clocks
    set singles [dict create -1 {vss rtail pcm tail pk kg vdd cmc} 1 {vss ibias vcm pbst vdd p1 p2 p1b p2b}]
    foreach sign {-1 1} {
        set slot $index
        foreach net [dict get $singles $sign] {
            if {$net ni $spined} continue
            dict lappend spine_x $net [expr {$sign * ($core + 1.5 + $slot * $spine_pitch)}]
            incr slot
        }
    }
    foreach net $spined {
        if {![dict exists $spine_x $net]} {
            error "no spine for $net"
        }
    }

    # cmc crosses the pair spines on its own side, so its tracks run on over those of the other side
    set balance [expr {$core + 1.5 + ($index - 0.5) * $spine_pitch}]
    set channels [lmap risers $channels {
        expr {[dict exists $risers cmc] ? [concat $risers [list cmc $balance]] : $risers}
    }]

    # rows and their channels, each inside its own tap ring
    set y 0.0
    set levels {}
    set ring_sides [list [expr {-$ring_outer + 0.205}] [expr {$ring_outer - 0.205}]]
    set pmos_bottom {}
    foreach {type slots} $rows row $placed risers [lrange $channels 0 end-1] {
        set supply [expr {$type eq "n" ? "vss" : "vdd"}]
        if {$type eq "p" && $pmos_bottom eq {}} {
            set y [expr {$y + 1.5}]
            set pmos_bottom $y
        }
        set small 0
        set tallest 0
        foreach slot $row {
            set w [lindex $slot 2]
            if {$w < 1} {set small 1}
            set tallest [expr {max($tallest, $w)}]
        }
        set bottom [expr {$y + 1.41 + ($small ? 0.7 : 0.0)}]
        set first [expr {$bottom + $tallest + 1.1}]

        # clocks near the top of the channel between two supply tracks, cmc above them
        set upper {}
        foreach net {p1 p1b p2 p2b} {
            if {[dict exists $risers $net]} {
                lappend upper $net
            }
        }
        if {$upper ne {}} {
            set upper [list shield {*}$upper shield cmc]
        }
        # summing nodes on the top tracks, each between two supply tracks
        if {[dict exists $risers vip]} {
            set upper {shield vip shield vin shield}
        }
        set tracks [assign_tracks $risers $spine_x $mirror [list $supply $ring_sides] {} $upper]
        set ntracks [expr {[tcl::mathfunc::max -1 {*}[dict values $tracks]] + 1}]
        set top [expr {$first + ($ntracks - 1) * $track_pitch + 1.2}]
        ring [expr {-$ring_outer}] $y $ring_outer $top [expr {$type eq "n" ? "psd" : "nsd"}] [expr {$type eq "n" ? "psc" : "nsc"}]

        foreach slot $row {
            lassign $slot name kind w l nf source drain gate x width
            set xc [expr {$x + $width / 2.0}]
            set yc [expr {$bottom + $w / 2.0}]
            set generator sky130_fd_pr__[dict get $generators $kind]
            set params [sky130::${generator}_defaults]
            foreach {key value} [list w $w l $l nf $nf guard 0 topc 1 botc 0] {
                dict set params $key $value
            }
            # without the lower gate contacts the generator centres the cell above the diffusion
            set lift [expr {$kind eq "pl" ? 0.18 : 0.155}]
            device ${name}_[incr serial] $generator $params $xc [expr {$yc + $lift}]

            # straps for source, drain and gate; narrow devices take the source below the diffusion
            if {$w >= 1} {
                set dy [expr {max(0.25, $w / 2.0 - 0.45)}]
                set ys [expr {$yc - $dy}]
                set yd [expr {$yc + $dy}]
            } else {
                set ys [expr {$yc - $w / 2.0 - 0.45}]
                set yd $yc
            }
            set yg [expr {$yc + $w / 2.0 + 0.33}]
            set pitch [expr {$l + 0.29}]
            lassign [riser_places $x $width] xs xd xg
            # a summing node's gate riser sits between its own source and drain risers
            if {$gate in {vip vin}} {
                lassign [list $xd $xg] xg xd
            }
            set flip [expr {$xc > 0.01 && $nf % 2}]
            set extent [dict create $ys [list $xs] $yd [list $xd] $yg [list $xg]]
            for {set k 0} {$k <= $nf} {incr k} {
                set xk [expr {$xc + ($k - $nf / 2.0) * $pitch}]
                set on_source [expr {($k % 2 == 0) != $flip}]
                set yk [expr {$on_source ? $ys : $yd}]
                dict lappend extent $yk $xk
                if {$w < 1 && $on_source} {
                    rect m1 [expr {$xk - 0.115}] [expr {$yk - 0.215}] [expr {$xk + 0.115}] $yc
                }
                rect m1 [expr {$xk - 0.145}] [expr {$yk - 0.215}] [expr {$xk + 0.145}] [expr {$yk + 0.215}]
                rect via1 [expr {$xk - 0.13}] [expr {$yk - 0.13}] [expr {$xk + 0.13}] [expr {$yk + 0.13}]
            }
            set fingers {}
            for {set k 0} {$k < $nf} {incr k} {
                lappend fingers [expr {$xc + ($k + 0.5 - $nf / 2.0) * $pitch}]
            }
            set xa [expr {max($x + 0.15, min($xg, [tcl::mathfunc::min {*}$fingers]) - 0.3)}]
            set xb [expr {min($x + $width - 0.15, max($xg, [tcl::mathfunc::max {*}$fingers]) + 0.3)}]
            rect m1 $xa [expr {$yc + $w / 2.0 + 0.16}] $xb [expr {$yc + $w / 2.0 + 0.5}]
            rect via1 [expr {$xg - 0.13}] [expr {$yg - 0.13}] [expr {$xg + 0.13}] [expr {$yg + 0.13}]

            # straps end at their last contact or riser, so that fewer risers cross them
            foreach {net xr yr} [list $source $xs $ys $drain $xd $yd $gate $xg $yg] {
                set xa [expr {max($x + 0.15, [tcl::mathfunc::min {*}[dict get $extent $yr]] - 0.3)}]
                set xb [expr {min($x + $width - 0.15, [tcl::mathfunc::max {*}[dict get $extent $yr]] + 0.3)}]
                rect m2 $xa [expr {$yr - 0.14}] $xb [expr {$yr + 0.14}]
                set yt [expr {$first + [dict get $tracks $net] * $track_pitch}]
                if {[dict exists $summing_drops $net]} {
                    stack $xr $yr 2 4
                    rect m4 [expr {$xr - 0.2}] $yr [expr {$xr + 0.2}] $yt
                    stack $xr $yt 2 4
                    continue
                }
                stack $xr $yr 2 3
                rect m3 [expr {$xr - 0.25}] $yr [expr {$xr + 0.25}] $yt
                stack $xr $yt 2 3
                if {$name eq "XMt0" && $net eq "tail"} {
                    rect m3 [expr {$xr - 0.25}] $link_y [expr {$xr + 0.25}] $yr
                }
            }
        }
        draw_tracks $risers $tracks $first $track_pitch $spine_x levels [list $supply $ring_sides]
        if {[dict exists $risers vip]} {
            set link_y [expr {$first + [dict get $tracks tail] * $track_pitch}]
            stack $link_x $link_y 2 3
            foreach {net x} $summing_drops {
                set yt [expr {$first + [dict get $tracks $net] * $track_pitch}]
                stack $x $yt 2 4
                rect m4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $yt
                pin $net [expr {[lsearch $ports $net] + 1}] m4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 1.0}]
            }
        }
        set y [expr {$top + 0.5}]
    }
    rect nwell [expr {-$ring_outer - 0.25}] [expr {$pmos_bottom - 0.25}] [expr {$ring_outer + 0.25}] [expr {$y - 0.25}]

    # capacitor channel, then the capacitors with their drops
    set first [expr {$y + 1.5}]
    set risers [lindex $channels end]
    # cmc on the lowest track, where no drop crosses it, below a vss track
    set tracks [assign_tracks $risers $spine_x $mirror {vss {}} {cmc vss}]
    set ntracks [expr {[tcl::mathfunc::max -1 {*}[dict values $tracks]] + 1}]
    draw_tracks $risers $tracks $first $track_pitch $spine_x levels {vss {}}
    set base [expr {$first + ($ntracks - 1) * $track_pitch + 2.0}]
    set mim [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set res [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set res l 24
    set res_half [expr {[dict get $res l] / 2.0 + 1.0}]
    set yc_c [expr {$base + $miller_half - 0.73}]
    set yc_r [expr {$base + 1.91 + $res_half}]
    foreach sign {1 -1} suffix {1 2} {
        set transform [expr {$sign > 0 ? {} : {h}}]
        foreach {name size x yc} [list XCc $miller $cap_c $yc_c XCa 6.92 $cap_a [expr {$base + 3.66}] \
                                       XCb 4.85 $cap_b [expr {$base + 2.625}]] {
            dict set mim w $size
            dict set mim l $size
            device $name$suffix sky130_fd_pr__cap_mim_m3_1 $mim [expr {$sign * $x}] $yc $transform
        }
        device XRz$suffix sky130_fd_pr__res_high_po_1p41 $res [expr {$sign * $res_x}] $yc_r

        # miller capacitor bottom plate to the resistor, over the capacitor's top edge
        set xr [expr {$sign * $res_x}]
        set yr [expr {$yc_r + $res_half}]
        set xm [expr {$sign * ($cap_c + $miller / 2.0 - 1.0)}]
        rect m3 [expr {$xm - $sign * 0.4}] [expr {$yr - 0.4}] $xr [expr {$yr + 0.4}]
        rect m3 [expr {$xm - 0.4}] [expr {$yc_c + $miller / 2.0 - 1.0}] [expr {$xm + 0.4}] $yr
        stack $xr $yr 1 3
        stack $xr [expr {$yc_r - $res_half}] 1 3

        # drops to the channel
        foreach {net x layer} $drops {
            if {$sign < 0 && [dict exists $mirror $net]} {
                set net [dict get $mirror $net]
            }
            set x [expr {$sign * $x}]
            set yt [expr {$first + [dict get $tracks $net] * $track_pitch}]
            set reach [expr {$net in {vop von} && abs($x) == abs($res_x) ? $yc_r - $res_half : $base + 1.0}]
            if {$layer eq "m4"} {
                rect m4 [expr {$x - 0.5}] $yt [expr {$x + 0.5}] [expr {$base + 2.0}]
                stack $x $yt 2 4
            } else {
                rect m3 [expr {$x - 0.25}] $yt [expr {$x + 0.25}] $reach
                stack $x $yt 2 3
            }
        }
    }
    set top [expr {$yc_r + $res_half + 1.5}]

    # spines and ports along the top edge. The supply spines run the full height as screens, and
    # the twin of a port runs as far up as the port, so that both see the same neighbours
    set floor [tcl::mathfunc::min {*}[concat {*}[dict values $levels]]]
    dict for {net levels_of_net} $levels {
        if {![dict exists $spine_x $net]} continue
        set y0 [expr {$net in {vdd vss} ? $floor : [tcl::mathfunc::min {*}$levels_of_net]}]
        set twin [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}]
        set y1 [expr {$net in $ports || $twin in $ports ? $top : [tcl::mathfunc::max {*}$levels_of_net]}]
        foreach x [dict get $spine_x $net] {
            rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.25}] [expr {$x + 0.2}] [expr {$y1 + 0.25}]
        }
        if {$net in $ports} {
            set x [lindex [dict get $spine_x $net] 0]
            pin $net [expr {[lsearch $ports $net] + 1}] m3 [expr {$x - 0.2}] [expr {$top - 1.0}] [expr {$x + 0.2}] [expr {$top + 0.25}]
        }
    }
}

# the switches on cmc are wider, to keep their clock risers further from the cmc risers
proc slot_width {slot gap} {
    lassign $slot name kind w l nf source drain
    set least [expr {"cmc" in [list $source $drain] ? 6.5 : 2.9}]
    expr {max($nf * ($l + 0.29) + 0.29 + $gap, $least)}
}

# source, drain and gate risers of a slot, mirrored in the right half
proc riser_places {x width} {
    set near [expr {$x + 0.55}]
    set far [expr {$x + $width - 0.55}]
    if {$x + $width / 2.0 > 0.01} {
        lassign [list $far $near] near far
    }
    list $near [expr {$x + $width / 2.0}] $far
}

# tracks of a channel from the bottom: the nets of bottom, the pairs, the supply, the other nets,
# then the nets of top, each of those on its own track; shield stands for another track of the supply.
# a pair that shares a track goes in first, and a pair that overlaps goes after them with an empty
# track either side, so both halves see the same neighbours
proc assign_tracks {risers spine_x mirror supply {bottom {}} {top {}}} {
    set spans {}
    foreach {net x} $risers {
        dict lappend spans $net $x
    }
    lassign $supply supply_net sides
    if {$supply_net ne {}} {
        dict lappend spans $supply_net {*}$sides
    }
    dict for {net xs} $spans {
        if {[dict exists $spine_x $net]} {
            lappend xs {*}[dict get $spine_x $net]
        }
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.6}] [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]]
    }
    set bottom [lmap net $bottom {expr {$net eq "shield" || [dict exists $spans $net] ? $net : [continue]}}]
    set top [lmap net $top {expr {$net eq "shield" || [dict exists $spans $net] ? $net : [continue]}}]

    set tracks {}
    set shields 0
    foreach net $bottom {
        set key [expr {$net eq "shield" ? "shield[incr shields]" : $net}]
        dict set tracks $key [dict size $tracks]
    }
    set done [concat $bottom $top]
    set pairs {}
    set crossed {}
    set singles {}
    foreach net [lsort [dict keys $spans]] {
        if {$net in $done} continue
        if {[dict exists $mirror $net] && [dict exists $spans [dict get $mirror $net]]} {
            set partner [dict get $mirror $net]
            lassign [dict get $spans $net] lo hi
            lassign [dict get $spans $partner] partner_lo partner_hi
            if {$lo < $partner_hi && $hi > $partner_lo} {
                lappend crossed $net $partner
            } else {
                lappend pairs $net $partner
            }
            lappend done $net $partner
        } elseif {$net ne $supply_net} {
            lappend singles $net
        }
    }

    set occupied {}
    set first [dict size $tracks]
    foreach net $pairs {
        place_track $net [dict get $spans $net] $first tracks occupied
    }
    set track [expr {[tcl::mathfunc::max -1 {*}[dict values $tracks]] + 1}]
    if {$crossed ne {}} {
        incr track
        foreach {net partner} $crossed {
            dict set tracks $net $track
            dict set tracks $partner [expr {$track + 1}]
            incr track 3
        }
    }
    if {$supply_net ne {} && $supply_net ni $done} {
        dict set tracks $supply_net $track
        incr track
    }
    set first $track
    foreach net $singles {
        place_track $net [dict get $spans $net] $first tracks occupied
    }
    set track [expr {[tcl::mathfunc::max -1 {*}[dict values $tracks]] + 1}]
    foreach net $top {
        set key [expr {$net eq "shield" ? "shield[incr shields]" : $net}]
        dict set tracks $key $track
        incr track
    }
    return $tracks
}

proc place_track {net span first tracks_name occupied_name} {
    upvar $tracks_name tracks $occupied_name occupied
    lassign $span lo hi
    set track $first
    while {1} {
        set free 1
        foreach {a b} [expr {[dict exists $occupied $track] ? [dict get $occupied $track] : {}}] {
            if {$lo < $b && $hi > $a} {set free 0}
        }
        if {$free} break
        incr track
    }
    dict lappend occupied $track $lo $hi
    dict set tracks $net $track
}

proc draw_tracks {risers tracks first pitch spine_x levels_name supply} {
    upvar $levels_name levels
    set spans {}
    foreach {net x} $risers {
        dict lappend spans $net $x
    }
    lassign $supply supply_net sides
    dict for {key track} $tracks {
        set y [expr {$first + $track * $pitch}]
        set net [expr {[string match shield* $key] ? $supply_net : $key}]
        set xs [expr {$key eq $net && [dict exists $spans $net] ? [dict get $spans $net] : {}}]
        if {$net eq $supply_net} {
            foreach x $sides {
                lappend xs $x
                stack $x $y 1 2
            }
        }
        if {[dict exists $spine_x $net]} {
            foreach x [dict get $spine_x $net] {
                lappend xs $x
                stack $x $y 2 3
            }
            dict lappend levels $net $y
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.14}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.14}]
        if {$net in $::probed} {
            label $net c m2
            set ::probed [lsearch -all -inline -not -exact $::probed $net]
        }
    }
}

# magic leaves batch mode with status 0 after a script error, so the error is reported and the exit is forced
if {[catch {
    file mkdir build/layout
    foreach {cell procedure} {ota1 draw_ota1 sc1 draw_sc1} {
        cellname create $cell
        load $cell
        $procedure
        select top cell
        gds write build/layout/$cell.gds
        units microns
        puts "$cell [box width] x [box height] um"
    }
} message]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
