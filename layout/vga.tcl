# STAGE TABLE
# The row lists the units from left to right, without the two end dummies. Groups are
# placed common-centroid about the row's centre and a single-unit group sits next to it.
set stages {
    vga1 {
        unit 6.0
        pins {g0 g1}
        count {mc 10 md 1 g0 1 g1 2}
        row {mc mc mc mc g1 mc md g0 mc g1 mc mc mc mc}
    }
    vga2 {
        unit 1.2
        pins {g2 g3 g4}
        count {mc 2 md 22 g2 4 g3 8 g4 16}
        row {md md md md md md md md md md md g4 g4 g4 g4 g4 g4 g4 g4 g3 g3 g3 g3 g2 g2 mc
             mc g2 g2 g3 g3 g3 g3 g4 g4 g4 g4 g4 g4 g4 g4 md md md md md md md md md md md}
    }
}

# SIZES COMMON TO BOTH STAGES
set cascode_rc {l 6 mim 25}
set pin_rc {l 4 mim 22.4}

# Finger pitch with a shared contact, and with a diffusion gap
set shared_pitch 0.44
set split_pitch 1.01

# Longest unit whose sources are left on li alone
set li_source 2.0

# HELPERS
snap internal

proc paint_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via {level x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    if {$level eq "mcon"} {
        sky130::mcon_draw vert
    } else {
        sky130::via${level}_draw
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc device {cell type parameters} {
    load $cell
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $parameters]
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc unit_nets {group} {
    switch -glob $group {
        mc {return {cas a out}}
        md {return {cas a vdump}}
        g* {return [list ${group}i s out]}
        dummy {return {vss vss vss}}
    }
}

# STAGE
proc draw_stage {name stage} {
    global cascode_rc pin_rc shared_pitch split_pitch li_source
    dict with stage {}

    foreach {group number} $count {
        if {[llength [lsearch -all $row $group]] != $number} {
            error "$name: row holds [llength [lsearch -all $row $group]] $group units, not $number"
        }
    }

    # Devices, in cells of this stage only: a cell already written by an earlier gds write
    # comes out without its resistor marker (86/20) the second time.
    device ${name}_unit nfet_01v8_lvt [list w $unit l 0.15 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0]
    device ${name}_transconductor nfet_01v8 {w 5 l 0.15 nf 20 guard 0}
    device ${name}_replica nfet_01v8 {w 5 l 0.15 nf 1 guard 0 topc 1 botc 0}
    device ${name}_rcas res_high_po_0p69 [list w 0.69 l [dict get $cascode_rc l] guard 0]
    device ${name}_rpin res_high_po_0p69 [list w 0.69 l [dict get $pin_rc l] guard 0]
    device ${name}_ccas cap_mim_m3_1 [list w [dict get $cascode_rc mim] l [dict get $cascode_rc mim]]
    device ${name}_cpin cap_mim_m3_1 [list w [dict get $pin_rc mim] l [dict get $pin_rc mim]]
    load $name

    # Offsets here are those of the generator's cells: a unit's diffusion edges and gate pad,
    # the transconductor's columns (0.48 um apart) and pad rows, the resistors' end contacts.
    set unit_top [expr {$unit / 2.0 - 0.155}]
    set unit_bottom [expr {-$unit / 2.0 - 0.155}]

    # Row of units: orientation and pitch
    # A finger shares its left diffusion with the one before only when the net and the gate
    # are the same, so that the two gate pads can be bridged on top. The first dummy sits
    # 2.8 um in, which puts the outline's corner at the origin.
    set groups [concat dummy $row dummy]
    set fingers {}
    set x 2.8
    set last {}
    for {set index 0} {$index < [llength $groups]} {incr index} {
        lassign [unit_nets [lindex $groups $index]] gate source drain
        set shared 0
        if {$last ne "" && $gate ne "vss" && [lindex $last 1] eq $gate} {
            set previous [lindex $last 3]
            if {$previous eq $source} {
                set shared 1
                set left $source
                set right $drain
            } elseif {$previous eq $drain} {
                set shared 1
                set left $drain
                set right $source
            }
        }
        if {!$shared} {
            # Next to a unit of the same gate and another drain, only the source can be shared.
            # A unit alone turns its drain toward a drain, so out never faces a or s over a gap.
            lassign [unit_nets [lindex $groups $index+1]] next_gate next_source next_drain
            if {$next_gate eq $gate} {
                set flip [expr {$next_drain ne $drain}]
            } else {
                set flip [expr {[lindex $last 3] in {out vdump}}]
            }
            if {$flip} {
                set left $drain
                set right $source
            } else {
                set left $source
                set right $drain
            }
        }
        if {$last ne ""} {
            set x [expr {$x + ($shared ? $shared_pitch : $split_pitch)}]
        }
        set last [list $x $gate $left $right $shared]
        lappend fingers $last
    }
    set row_left [lindex $fingers 0 0]
    set row_right [lindex $fingers end 0]

    # Vertical plan, from the bottom
    set mt_y [expr {1.5 + 0.3 + 2.89}]
    set y [expr {$mt_y + 2.89 + 0.35}]
    set buses {}
    foreach {net width} {a 1.0 s 1.0 vdump 0.5} {
        dict set buses $net [list $y [expr {$y + $width}]]
        set y [expr {$y + $width + 0.3}]
    }
    set row_y [expr {$y + 0.3 - $unit_bottom}]
    set pad_top [expr {$row_y + $unit_top + 0.39}]
    set out_bus [list [expr {$pad_top + 0.4}] [expr {$pad_top + 0.9}]]
    set tracks {}
    set l_max [expr {max([dict get $cascode_rc l], [dict get $pin_rc l])}]
    set y [expr {max([lindex $out_bus 1] + 0.5, 1.2 + 2 * 2.28 + $l_max + 0.6)}]
    foreach net [concat cas [lmap pin $pins {set pin ${pin}i}]] {
        dict set tracks $net [list $y [expr {$y + 0.5}]]
        set y [expr {$y + 0.9}]
    }
    set mim_bottom [expr {$y + 1.8}]

    # Horizontal plan: transconductor under the row, replica and resistors to its right
    set mt_x [expr {$row_left + 0.5 + 5.5}]
    set mr_x [expr {$mt_x + 5.07 + 1.2}]
    set drop_x [expr {max($row_right, $mr_x + 1.3)}]
    set resistor_x [expr {$drop_x + 2.0}]
    set mim_x [expr {$row_left - 1.0}]
    set mim_span [expr {[dict get $cascode_rc mim] + [llength $pins] * ([dict get $pin_rc mim] + 2 * 0.93 + 2.0) + 2 * 0.93}]

    # Ring centre lines and the outline; ports end on the outline
    set ring_left [expr {$row_left - 2.5}]
    set ring_bottom 0.3
    set ring_right [expr {round((max($mim_x + $mim_span, $resistor_x + 2.5 * [llength $pins]) + 1.5) * 100) / 100.0}]
    set ring_top [expr {round(($mim_bottom + [dict get $cascode_rc mim] + 2.1) * 100) / 100.0}]
    set edge [expr {$ring_left - 0.3}]

    # UNIT ROW
    foreach finger $fingers {
        place ${name}_unit [lindex $finger 0] $row_y
    }

    # Diffusion straps
    # The unit carries li alone on its diffusions, so that out and its neighbours face each other
    # only on li. Out rises from the top of its strip on metal2, over the gate pads to its bus
    # above the row; a, s and vdump drop from the bottom on metal1 to their buses below. The
    # sources of a wide unit keep metal1 up the whole strip, because li alone would degenerate it.
    set columns {}
    foreach finger [lrange $fingers 1 end-1] {
        lassign $finger x gate left right
        dict set columns [format %.3f [expr {$x - 0.22}]] $left
        dict set columns [format %.3f [expr {$x + 0.22}]] $right
    }
    set top [expr {$row_y + $unit_top}]
    set bottom [expr {$row_y + $unit_bottom}]
    set risers {}
    dict for {x net} $columns {
        if {$net eq "out"} {
            via mcon [expr {$x - 0.085}] [expr {$top - 0.25}] [expr {$x + 0.085}] [expr {$top - 0.06}]
            via 1 [expr {$x - 0.13}] [expr {$top - 0.28}] [expr {$x + 0.13}] $top
            paint_rect m2 [expr {$x - 0.07}] $top [expr {$x + 0.07}] [lindex $out_bus 1]
            lappend risers $x
        } else {
            lassign [dict get $buses $net] y1 y2
            paint_rect li [expr {$x - 0.085}] [expr {$bottom - 0.45}] [expr {$x + 0.085}] $bottom
            set strap_top [expr {$net in {a s} && $unit > $li_source ? $top - 0.05 : $bottom - 0.2}]
            via mcon [expr {$x - 0.085}] [expr {$bottom - 0.45}] [expr {$x + 0.085}] $strap_top
            paint_rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $bottom
            via 1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
        }
    }
    paint_rect m2 $edge [lindex $out_bus 0] [expr {[tcl::mathfunc::max {*}$risers] + 0.07}] [lindex $out_bus 1]
    dict for {net span} $buses {
        set xs [lmap {x n} $columns {if {$n ne $net} continue; set x}]
        if {$net eq "a"} {lappend xs [expr {$mt_x + 4.32}]}
        paint_rect m2 $edge [lindex $span 0] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [lindex $span 1]
    }

    # Gate runs up to their tracks; a run is a set of fingers joined by shared diffusion
    set runs {}
    foreach finger [lrange $fingers 1 end-1] {
        lassign $finger x gate left right shared
        if {$shared} {
            lset runs end 1 $x
        } else {
            lappend runs [list $x $x $gate]
        }
    }
    foreach run $runs {
        lassign $run x1 x2 gate
        lassign [dict get $tracks $gate] y1 y2
        set pad [expr {$row_y + $unit_top}]
        if {$x2 > $x1} {
            paint_rect poly $x1 [expr {$pad + 0.11}] $x2 [expr {$pad + 0.44}]
            paint_rect li $x1 [expr {$pad + 0.19}] $x2 [expr {$pad + 0.36}]
        }
        # Every other pad goes up on its own strap, so no wide metal1 sits by the diffusion
        set index 0
        for {set x $x1} {$x <= $x2 + 0.001} {set x [expr {$x + $shared_pitch}]} {
            if {$index % 2} {
                paint_rect m1 [expr {$x - 0.145}] [expr {$pad + 0.16}] [expr {$x + 0.145}] [expr {$pad_top + 0.2}]
            } else {
                paint_rect m1 [expr {$x - 0.145}] [expr {$pad + 0.16}] [expr {$x + 0.145}] $y2
                via 1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
            }
            incr index
        }
        dict lappend track_ends $gate $x1 $x2
    }

    # Dummies: gate and diffusions on one plate to vss
    foreach x [list $row_left $row_right] {
        foreach side {-1 1} {
            via mcon [expr {$x + $side * 0.22 - 0.085}] $bottom [expr {$x + $side * 0.22 + 0.085}] $top
        }
        paint_rect m1 [expr {$x - 0.335}] [expr {$row_y + $unit_bottom}] [expr {$x + 0.335}] [expr {$row_y + $unit_top + 0.39}]
    }

    # TRANSCONDUCTOR AND REPLICA
    place ${name}_transconductor $mt_x $mt_y
    # Even columns (both ends) are sources on vss, odd ones drains on a
    for {set k 0} {$k <= 20} {incr k} {
        set x [expr {$mt_x - 4.8 + 0.48 * $k}]
        if {$k % 2} {
            via 1 [expr {$x - 0.13}] [expr {$mt_y + 0.4}] [expr {$x + 0.13}] [expr {$mt_y + 2.3}]
            paint_rect m2 [expr {$x - 0.13}] [expr {$mt_y + 0.35}] [expr {$x + 0.13}] [lindex [dict get $buses a] 0]
        } else {
            via 1 [expr {$x - 0.13}] [expr {$mt_y - 2.3}] [expr {$x + 0.13}] [expr {$mt_y - 0.4}]
            paint_rect m2 [expr {$x - 0.13}] 0.2 [expr {$x + 0.13}] [expr {$mt_y - 0.35}]
            via 1 [expr {$x - 0.13}] 0.25 [expr {$x + 0.13}] 1.25
        }
    }
    # Gate pads alternate top and bottom; both rows join on the left
    foreach side {1 -1} {
        paint_rect m1 [expr {$mt_x - 5.5}] [expr {$mt_y + $side * 2.66}] [expr {$mt_x + 4.705}] [expr {$mt_y + $side * 2.89}]
    }
    paint_rect m1 [expr {$mt_x - 5.5}] [expr {$mt_y - 2.89}] [expr {$mt_x - 5.14}] [expr {$mt_y + 2.89}]
    via 1 [expr {$mt_x - 5.45}] [expr {$mt_y - 2.3}] [expr {$mt_x - 5.19}] [expr {$mt_y - 1.0}]
    set in_x [expr {$mt_x - 5.32}]
    paint_rect m2 [expr {$in_x - 0.18}] 0 [expr {$in_x + 0.18}] [expr {$mt_y - 1.0}]

    place ${name}_replica $mr_x $mt_y
    set replica_top [expr {$mt_y + 2.345}]
    paint_rect m1 [expr {$mr_x - 0.335}] 1.0 [expr {$mr_x - 0.105}] [expr {$mt_y - 2.655}]
    paint_rect m1 [expr {$mr_x + 0.105}] $replica_top [expr {$mr_x + 0.335}] [expr {$replica_top + 0.39}]
    paint_rect m1 [expr {$mr_x - 0.145}] [expr {$replica_top + 0.16}] [expr {$mr_x + 0.335}] [expr {$replica_top + 0.39}]
    via 1 [expr {$mr_x + 0.09}] [expr {$mt_y - 2.4}] [expr {$mr_x + 0.35}] [expr {$mt_y - 1.2}]
    set ib_x [expr {$mr_x + 0.22}]
    paint_rect m2 [expr {$ib_x - 0.18}] 0 [expr {$ib_x + 0.18}] [expr {$mt_y - 1.2}]

    # vss bar under the transconductor, and the right dummy's drop to it
    paint_rect m1 $ring_left 0 [expr {$drop_x + 0.335}] 1.5
    paint_rect m1 $row_right [expr {$row_y + $unit_bottom}] [expr {$drop_x + 0.335}] [expr {$row_y + $unit_bottom + 0.5}]
    paint_rect m1 [expr {$drop_x - 0.335}] 0 [expr {$drop_x + 0.335}] [expr {$row_y + $unit_bottom + 0.5}]
    paint_rect m1 $ring_left [expr {$row_y + $unit_bottom}] $row_left [expr {$row_y + $unit_bottom + 0.5}]

    # CASCODE-GATE AND PIN RC
    # A resistor's inner end goes up to its track; the MIM's top plate comes down to the same
    # track on a tab, which must stay 1.34 um off the bottom plate.
    set x $mim_x
    foreach net [concat cas [lmap pin $pins {set pin ${pin}i}]] feed [concat vdd $pins] {
        if {$net eq "cas"} {
            lassign [list [dict get $cascode_rc mim] [dict get $cascode_rc l] ${name}_rcas ${name}_ccas] mim length resistor cap
        } else {
            lassign [list [dict get $pin_rc mim] [dict get $pin_rc l] ${name}_rpin ${name}_cpin] mim length resistor cap
        }
        lassign [dict get $tracks $net] y1 y2

        set res_y [expr {[lindex [dict get $tracks cas] 0] - 0.6 - $length / 2.0 - 2.28}]
        place $resistor $resistor_x $res_y
        set inner [expr {$res_y + $length / 2.0 + 2.05}]
        set outer [expr {$res_y - $length / 2.0 - 2.05}]
        paint_rect m1 [expr {$resistor_x - 0.145}] $inner [expr {$resistor_x + 0.145}] $y2
        via 1 [expr {$resistor_x - 0.13}] [expr {$y1 + 0.05}] [expr {$resistor_x + 0.13}] [expr {$y2 - 0.05}]
        via 1 [expr {$resistor_x - 0.13}] [expr {$outer + 0.1}] [expr {$resistor_x + 0.13}] [expr {$outer + 1.9}]
        paint_rect m2 [expr {$resistor_x - 0.18}] 0 [expr {$resistor_x + 0.18}] [expr {$outer + 1.95}]
        pin $feed metal2 [expr {$resistor_x - 0.18}] 0 [expr {$resistor_x + 0.18}] 0.5
        dict lappend track_ends $net $resistor_x

        set cap_x [expr {$x + $mim / 2.0 + 0.93}]
        place $cap $cap_x [expr {$mim_bottom + $mim / 2.0 + 0.2}]
        set tab_x [expr {$x + 1.7}]
        set landing [expr {$mim_bottom - 1.2}]
        via 2 [expr {$tab_x - 0.15}] [expr {$y1 + 0.05}] [expr {$tab_x + 0.15}] [expr {$y2 - 0.05}]
        paint_rect m3 [expr {$tab_x - 0.2}] $y1 [expr {$tab_x + 0.2}] $landing
        via 3 [expr {$tab_x - 0.2}] [expr {$landing - 0.4}] [expr {$tab_x + 0.2}] $landing
        paint_rect m4 [expr {$tab_x - 0.3}] [expr {$landing - 0.45}] [expr {$tab_x + 0.3}] [expr {$mim_bottom + 2.0}]
        dict lappend track_ends $net $tab_x

        # Bottom plate to the ring
        set plate_top [expr {$mim_bottom + $mim + 0.4}]
        paint_rect m3 [expr {$x + 0.5}] $plate_top [expr {$x + $mim + 1.36}] [expr {$plate_top + 1.2}]
        via 2 [expr {$x + 0.6}] [expr {$plate_top + 0.5}] [expr {$x + $mim + 1.26}] [expr {$plate_top + 0.9}]
        paint_rect m2 [expr {$x + 0.6}] [expr {$plate_top + 0.45}] [expr {$x + $mim + 1.26}] [expr {$ring_top + 0.18}]
        via 1 [expr {$x + 0.6}] [expr {$ring_top - 0.13}] [expr {$x + $mim + 1.26}] [expr {$ring_top + 0.13}]

        set x [expr {$x + $mim + 1.86 + 2.0}]
        set resistor_x [expr {$resistor_x + 2.5}]
    }
    dict for {net ends} $track_ends {
        lassign [dict get $tracks $net] y1 y2
        paint_rect m2 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] $y1 [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] $y2
    }

    # P-TAP RING
    box values [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um
    sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] [dict merge $sky130::ruleset {
        plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1
        viagb 90 viagt 90 viagl 90 viagr 90}]

    # PORTS
    foreach net {a s vdump out} {
        lassign [dict get [dict merge $buses [list out $out_bus]] $net] y1 y2
        pin $net metal2 $edge $y1 [expr {$edge + 0.5}] $y2
    }
    pin in metal2 [expr {$in_x - 0.18}] 0 [expr {$in_x + 0.18}] 0.5
    pin ib metal2 [expr {$ib_x - 0.18}] 0 [expr {$ib_x + 0.18}] 0.5
    pin vss metal1 [expr {$drop_x - 0.335}] 0 [expr {$drop_x + 0.335}] 0.5

    gds write build/layout/$name.gds
}

file mkdir build/layout
foreach {name stage} $stages {
    draw_stage $name $stage
}
quit -noprompt
