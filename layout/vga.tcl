# STAGE TABLE
# Each unit is drawn as fingers of equal width that add up to unit um. The row lists its strips
# from left to right, without the two end dummies. A strip holds two fingers that share their
# source column, with a drain column on each outer side, so every finger has the same strip length
# and the same neighbours. A unit of two fingers fills a strip alone, and a unit of one finger
# shares its strip with a unit of the same gate. Groups are placed common-centroid about the row's
# centre.
set stages {
    vga1 {
        unit 12.0
        fingers 2
        pins {g0 g1}
        count {mc 10 md 1 g0 1 g1 2}
        row {mc mc mc mc g1 md mc mc g0 g1 mc mc mc mc}
    }
    vga2 {
        unit 1.4
        fingers 1
        pins {g2 g3 g4}
        count {mc 2 md 22 g2 4 g3 8 g4 16}
        row {{md md} {md md} {md md} {md md} {md md} {g4 g4} {g4 g4} {g4 g4} {g4 g4} {g3 g3}
             {g3 g3} {g2 g2} {md mc} {mc md} {g2 g2} {g3 g3} {g3 g3} {g4 g4} {g4 g4} {g4 g4}
             {g4 g4} {md md} {md md} {md md} {md md} {md md}}
    }
}

# DC CURRENTS
# Worst DC current of each conductor over the locked corners at codes 0 and 31, in mA, from the
# chain's operating point (make current-density). A riser is one diffusion column: a source column
# carries its strip's two fingers, a drain column one. Every width and cut count below is sized
# from here.
set currents {
    vga1 {
        a_bus 3.40 s_bus 0.75 vdump_bus 0.31 out_bus 3.15 vss_bar 3.55 ib 0.17
        transconductor_drain 0.34 transconductor_source 0.34
        out_riser 0.16 a_riser 0.31 s_riser 0.24 vdump_riser 0.16
    }
    vga2 {
        a_bus 3.30 s_bus 1.75 vdump_bus 2.90 out_bus 1.85 vss_bar 3.50 ib 0.17
        transconductor_drain 0.33 transconductor_source 0.33
        out_riser 0.13 a_riser 0.27 s_riser 0.13 vdump_riser 0.14
    }
}

# Widths and cuts are sized 20% above the table, because the table comes from runs without mismatch
set headroom 1.2

# SIZES COMMON TO BOTH STAGES
set cascode_rc {l 6 mim 25}
set pin_rc {l 4 mim 22.4}

# Finger pitch with a shared contact, and with a diffusion gap
set shared_pitch 0.44
set split_pitch 1.01

# Narrowest bus for A and S, which are kept wide for their resistance as well as their current
set bus_floor {a 1.0 s 1.0 vdump 0.5}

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

# A via1 whose metal1 keeps to the cut's width and takes its wider enclosure at the ends, so that
# a riser dropping past it at the finger pitch keeps its spacing
proc slim_via {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m2
    box grow n -0.02um
    box grow s -0.02um
    paint m1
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
    }
}

# CURRENT LIMITS
# Average DC limits at a 90 C junction from the kit's technology LEF: mA per um of width for a
# metal, mA per cut for a via. The LEF names via1 "via".
proc lef_limits {} {
    set lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    set stream [open $lef]
    set text [read $stream]
    close $stream
    set limits {}
    foreach {layer name} {met1 m1 met2 m2 met3 m3 mcon mcon via via1 via2 via2} {
        if {![regexp "\nLAYER $layer\\s(.*?)\nEND $layer\\s" $text -> block]
            || ![regexp {DCCURRENTDENSITY AVERAGE ([0-9.]+)} $block -> limit]} {
            error "no average DC current limit for $layer in $lef"
        }
        dict set limits $name $limit
    }
    return $limits
}
set limits [lef_limits]

# Width in um for a conductor's current on a metal, on a 0.01 um grid and never under floor
proc sized_width {current layer floor} {
    global limits headroom
    set width [expr {ceil(100.0 * $current * $headroom / [dict get $limits $layer]) / 100.0}]
    return [expr {max($width, $floor)}]
}

proc sized_cuts {current level} {
    global limits headroom
    return [expr {max(1, int(ceil($current * $headroom / [dict get $limits $level])))}]
}

# Length of a via box that holds cuts in a line, with 0.05 um to spare for the cut grid
proc cut_span {level cuts} {
    switch $level {
        mcon {return [expr {0.36 * $cuts - 0.19 + 0.05}]}
        via1 {return [expr {0.32 * $cuts - 0.06 + 0.05}]}
    }
}

# One line for each drawn conductor, read by tools/current_density.py
proc record {conductor layer width units {mcon {}} {via1 {}}} {
    global record_stream record_currents
    set key [lindex [split $conductor " "] 0]
    puts $record_stream [join [list $conductor $layer $width $units [dict get $record_currents $key] $mcon $via1] ,]
}

# STAGE
proc draw_stage {name stage} {
    global cascode_rc pin_rc shared_pitch split_pitch bus_floor currents record_stream record_currents
    dict with stage {}
    set current [dict get $currents $name]
    set record_currents $current
    set record_stream [open build/layout/$name.conductors w]
    puts $record_stream "conductor,layer,width_um,units,table_ma,mcon_box,via1_box"

    set placed [concat {*}$row]
    foreach {group number} $count {
        if {[llength [lsearch -all $placed $group]] != $number} {
            error "$name: row holds [llength [lsearch -all $placed $group]] $group units, not $number"
        }
    }

    # Devices, in cells of this stage only: a cell already written by an earlier gds write
    # comes out without its resistor marker (86/20) the second time.
    set finger_width [expr {$unit / $fingers}]
    device ${name}_unit nfet_01v8_lvt [list w $finger_width l 0.15 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0]
    device ${name}_transconductor nfet_01v8 {w 5 l 0.15 nf 20 guard 0}
    device ${name}_replica nfet_01v8 {w 5 l 0.15 nf 1 guard 0 topc 1 botc 0}
    device ${name}_rcas res_high_po_0p69 [list w 0.69 l [dict get $cascode_rc l] guard 0]
    device ${name}_rpin res_high_po_0p69 [list w 0.69 l [dict get $pin_rc l] guard 0]
    device ${name}_ccas cap_mim_m3_1 [list w [dict get $cascode_rc mim] l [dict get $cascode_rc mim]]
    device ${name}_cpin cap_mim_m3_1 [list w [dict get $pin_rc mim] l [dict get $pin_rc mim]]
    load $name

    # Offsets here are those of the generator's cells: a finger's diffusion edges and gate pad,
    # the transconductor's columns (0.48 um apart) and pad rows, the resistors' end contacts.
    set unit_top [expr {$finger_width / 2.0 - 0.155}]
    set unit_bottom [expr {-$finger_width / 2.0 - 0.155}]

    # Row of strips
    # Every strip is drawn drain, gate, source, gate, drain. The shared column takes the source of
    # the strip's first unit, and LVS judges the rest. Strips are a diffusion gap apart, so every
    # drain faces another strip's drain or an end dummy. The first dummy sits 2.8 um in, which puts
    # the outline's corner at the origin.
    set row_fingers [list [list 2.8 vss vss vss]]
    set strips {}
    set x 2.8
    foreach strip $row {
        set tokens [concat {*}[lmap group $strip {lrepeat $fingers $group}]]
        if {[llength $tokens] != 2} {
            error "$name: strip {$strip} holds [llength $tokens] fingers, not 2"
        }
        lassign [unit_nets [lindex $tokens 0]] gate source
        foreach group $tokens {
            if {[lindex [unit_nets $group] 0] ne $gate} {
                error "$name: strip {$strip} mixes gates"
            }
        }
        set x [expr {$x + $split_pitch}]
        lassign $tokens left right
        lappend row_fingers [list $x $gate [lindex [unit_nets $left] 2] $source]
        lappend row_fingers [list [expr {$x + $shared_pitch}] $gate $source [lindex [unit_nets $right] 2]]
        lappend strips [list $x [expr {$x + $shared_pitch}] $gate]
        set x [expr {$x + $shared_pitch}]
    }
    set x [expr {$x + $split_pitch}]
    lappend row_fingers [list $x vss vss vss]
    set row_left [lindex $row_fingers 0 0]
    set row_right [lindex $row_fingers end 0]

    # Sizes from the current table
    set widths {}
    foreach net {a s vdump} {
        set riser_cuts [sized_cuts [dict get $current ${net}_riser] via1]
        set riser_floor [expr {[cut_span via1 $riser_cuts] + 0.1}]
        dict set widths $net [sized_width [dict get $current ${net}_bus] m2 [expr {max([dict get $bus_floor $net], $riser_floor)}]]
    }
    set out_width [sized_width [dict get $current out_bus] m2 0.5]
    set riser_width [sized_width [dict get $current out_riser] m2 0.26]
    set vss_height [sized_width [dict get $current vss_bar] m1 1.5]

    # Vertical plan, from the bottom
    set mt_y [expr {$vss_height + 0.3 + 2.89}]
    set y [expr {$mt_y + 2.89 + 0.35}]
    set buses {}
    foreach net {a s vdump} {
        dict set buses $net [list $y [expr {$y + [dict get $widths $net]}]]
        set y [expr {$y + [dict get $widths $net] + 0.3}]
    }
    set row_y [expr {$y + 0.3 - $unit_bottom}]
    set pad_top [expr {$row_y + $unit_top + 0.39}]
    set out_bus [list [expr {$pad_top + 0.4}] [expr {$pad_top + 0.4 + $out_width}]]
    set tracks {}
    set l_max [expr {max([dict get $cascode_rc l], [dict get $pin_rc l])}]
    set y [expr {max([lindex $out_bus 1] + 0.5, $vss_height - 0.3 + 2 * 2.28 + $l_max + 0.6)}]
    foreach net [concat cas [lmap pin $pins {set pin ${pin}i}]] {
        dict set tracks $net [list $y [expr {$y + 0.5}]]
        set y [expr {$y + 0.9}]
    }
    set mim_bottom [expr {$y + 1.8}]

    # Horizontal plan: transconductor under the row, replica and resistors to its right, the MIM
    # return's spine inside the ring's right side
    set mt_x [expr {$row_left + 0.5 + 5.5}]
    set mr_x [expr {$mt_x + 5.07 + 1.2}]
    set drop_x [expr {max($row_right, $mr_x + 1.3)}]
    set resistor_x [expr {$drop_x + 2.0}]
    set mim_x [expr {$row_left - 1.0}]
    set mim_span [expr {[dict get $cascode_rc mim] + [llength $pins] * ([dict get $pin_rc mim] + 2 * 0.93 + 2.0) + 2 * 0.93}]
    set spine_width 3.0

    # Ring centre lines and the outline; ports end on the outline
    set ring_left [expr {$row_left - 2.5}]
    set ring_bottom 0.3
    set spine_x [expr {max($mim_x + $mim_span, $resistor_x + 2.5 * [llength $pins])}]
    set ring_right [expr {round(($spine_x + $spine_width + 1.5) * 100) / 100.0}]
    set ring_top [expr {round(($mim_bottom + [dict get $cascode_rc mim] + 2.1) * 100) / 100.0}]
    set edge [expr {$ring_left - 0.3}]

    # UNIT ROW
    foreach finger $row_fingers {
        place ${name}_unit [lindex $finger 0] $row_y
    }

    # Diffusion columns: net and the fingers whose current each one carries
    set columns {}
    set loads {}
    foreach finger [lrange $row_fingers 1 end-1] {
        lassign $finger x gate left right
        foreach side {-1 1} net [list $left $right] {
            set column [format %.3f [expr {$x + $side * 0.22}]]
            if {[dict exists $columns $column] && [dict get $columns $column] ne $net} {
                error "$name: column at $column is both [dict get $columns $column] and $net"
            }
            dict set columns $column $net
            dict incr loads $column
        }
    }

    # Diffusion straps
    # The unit carries li alone on its diffusions, so that out and its neighbours face each other
    # only on li. Out rises from the top of its strip on metal2, over the gate pads to its bus
    # above the row; a, s and vdump drop from the bottom on metal1 to their buses below. The
    # sources keep metal1 up the whole strip, because li alone puts tens of ohms in series with them.
    set top [expr {$row_y + $unit_top}]
    set bottom [expr {$row_y + $unit_bottom}]
    set out_mcon [sized_cuts [dict get $current out_riser] mcon]
    set out_via [sized_cuts [dict get $current out_riser] via1]
    set risers {}
    dict for {x net} $columns {
        if {$net eq "out"} {
            set mcon_box [list [expr {$x - 0.085}] [expr {$top - 0.06 - [cut_span mcon $out_mcon]}] [expr {$x + 0.085}] [expr {$top - 0.06}]]
            set via_box [list [expr {$x - 0.13}] [expr {$top - [cut_span via1 $out_via]}] [expr {$x + 0.13}] $top]
            via mcon {*}$mcon_box
            via 1 {*}$via_box
            paint_rect m2 [expr {$x - $riser_width / 2.0}] [lindex $via_box 1] [expr {$x + $riser_width / 2.0}] [lindex $out_bus 1]
            lappend risers $x
            record "out_riser $x" m2 $riser_width [dict get $loads $x] $mcon_box $via_box
        } else {
            lassign [dict get $buses $net] y1 y2
            set strap_width [sized_width [dict get $current ${net}_riser] m1 0.23]
            set cuts [sized_cuts [dict get $current ${net}_riser] mcon]
            paint_rect li [expr {$x - 0.085}] [expr {$bottom - 0.45}] [expr {$x + 0.085}] $bottom
            set strap_top [expr {$net in {a s} ? $top - 0.05 : max($bottom - 0.2, $bottom - 0.45 + [cut_span mcon $cuts])}]
            set mcon_box [list [expr {$x - 0.085}] [expr {$bottom - 0.45}] [expr {$x + 0.085}] $strap_top]
            via mcon {*}$mcon_box
            paint_rect m1 [expr {$x - $strap_width / 2.0}] $y1 [expr {$x + $strap_width / 2.0}] $bottom
            set via_box [list [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]]
            slim_via {*}$via_box
            record "${net}_riser $x" m1 $strap_width [dict get $loads $x] $mcon_box $via_box
        }
    }
    paint_rect m2 $edge [lindex $out_bus 0] [expr {[tcl::mathfunc::max {*}$risers] + $riser_width / 2.0}] [lindex $out_bus 1]
    record out_bus m2 $out_width 0
    dict for {net span} $buses {
        set xs [lmap {x n} $columns {if {$n ne $net} continue; set x}]
        if {$net eq "a"} {lappend xs [expr {$mt_x + 4.32}]}
        paint_rect m2 $edge [lindex $span 0] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [lindex $span 1]
        record ${net}_bus m2 [dict get $widths $net] 0
    }

    # Gate runs up to their tracks, one for each strip
    foreach strip $strips {
        lassign $strip x1 x2 gate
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

    # Substrate tap beside the right dummy, because the far end of a tall row lies more than
    # 15 um from the ring (latch-up rule LU.2)
    set tap_x [expr {$row_right + 0.77}]
    set tap_y [expr {$row_y + ($unit_top + $unit_bottom) / 2.0}]
    box values ${tap_x}um ${tap_y}um ${tap_x}um ${tap_y}um
    # The contact's length is taken from a whole number of 0.34 um cut pitches, so that its end
    # cuts keep 0.12 um of tap beyond them (licon.7)
    set tap_cuts [expr {int(($finger_width - 0.52) / 0.34 + 1e-6)}]
    sky130::draw_contact 0 [expr {0.34 * $tap_cuts + 0.12}] 0.06 0.08 0.17 psd psc li vert
    via mcon [expr {$tap_x - 0.085}] [expr {$tap_y - $finger_width / 2.0 + 0.2}] [expr {$tap_x + 0.085}] [expr {$tap_y + $finger_width / 2.0 - 0.2}]
    paint_rect m1 $row_right [expr {$tap_y - $finger_width / 2.0 + 0.14}] [expr {$tap_x + 0.115}] [expr {$tap_y + $finger_width / 2.0 - 0.14}]

    # TRANSCONDUCTOR AND REPLICA
    place ${name}_transconductor $mt_x $mt_y

    # The generator contacts each gate finger at one end only. A poly bar over each row of pads
    # drives every finger from both ends, which cuts the gate's poly resistance about fourfold.
    foreach side {1 -1} {
        paint_rect poly [expr {$mt_x - 4.635}] [expr {$mt_y + $side * 2.61}] [expr {$mt_x + 4.635}] [expr {$mt_y + $side * 2.94}]
    }

    # Even columns are sources on vss, odd ones drains on a. The inner sources drop into one metal2
    # plate under the device's lower half, which lands on the vss bar along its width. The two end
    # columns keep straps of their own, because the plate must stay 0.28 um off the input strap.
    paint_rect m2 [expr {$mt_x - 3.97}] 0.2 [expr {$mt_x + 3.97}] [expr {$mt_y - 0.35}]
    via 1 [expr {$mt_x - 3.97}] 0.25 [expr {$mt_x + 3.97}] [expr {$vss_height - 0.25}]
    for {set k 0} {$k <= 20} {incr k} {
        set x [expr {$mt_x - 4.8 + 0.48 * $k}]
        set column_box [list [expr {$x - 0.085}] [expr {$mt_y - 2.3}] [expr {$x + 0.085}] [expr {$mt_y + 2.3}]]
        if {$k % 2} {
            set via_box [list [expr {$x - 0.13}] [expr {$mt_y + 0.4}] [expr {$x + 0.13}] [expr {$mt_y + 2.3}]]
            via 1 {*}$via_box
            paint_rect m2 [expr {$x - 0.13}] [expr {$mt_y + 0.35}] [expr {$x + 0.13}] [lindex [dict get $buses a] 0]
            record "transconductor_drain $x" m2 0.26 2 $column_box $via_box
        } else {
            set via_box [list [expr {$x - 0.13}] [expr {$mt_y - 2.3}] [expr {$x + 0.13}] [expr {$mt_y - 0.4}]]
            via 1 {*}$via_box
            if {$k % 20 == 0} {
                paint_rect m2 [expr {$x - 0.13}] 0.2 [expr {$x + 0.13}] [expr {$mt_y - 0.35}]
                via 1 [expr {$x - 0.13}] 0.25 [expr {$x + 0.13}] [expr {$vss_height - 0.25}]
            }
            record "transconductor_source $x" m2 0.26 [expr {$k % 20 ? 2 : 1}] $column_box $via_box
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
    paint_rect m1 [expr {$mr_x - 0.335}] [expr {$vss_height - 0.5}] [expr {$mr_x - 0.105}] [expr {$mt_y - 2.655}]
    paint_rect m1 [expr {$mr_x + 0.105}] $replica_top [expr {$mr_x + 0.335}] [expr {$replica_top + 0.39}]
    paint_rect m1 [expr {$mr_x - 0.145}] [expr {$replica_top + 0.16}] [expr {$mr_x + 0.335}] [expr {$replica_top + 0.39}]
    set via_box [list [expr {$mr_x + 0.09}] [expr {$mt_y - 2.4}] [expr {$mr_x + 0.35}] [expr {$mt_y - 1.2}]]
    via 1 {*}$via_box
    set ib_x [expr {$mr_x + 0.22}]
    paint_rect m2 [expr {$ib_x - 0.18}] 0 [expr {$ib_x + 0.18}] [expr {$mt_y - 1.2}]
    record ib m2 0.36 1 {} $via_box

    # vss bar under the transconductor, and the right dummy's drop to it. The bar runs on to the
    # MIM return's spine.
    paint_rect m1 $ring_left 0 [expr {$spine_x + $spine_width}] $vss_height
    record vss_bar m1 $vss_height 0
    paint_rect m1 $row_right [expr {$row_y + $unit_bottom}] [expr {$drop_x + 0.335}] [expr {$row_y + $unit_bottom + 0.5}]
    paint_rect m1 [expr {$drop_x - 0.335}] 0 [expr {$drop_x + 0.335}] [expr {$row_y + $unit_bottom + 0.5}]
    paint_rect m1 $ring_left [expr {$row_y + $unit_bottom}] $row_left [expr {$row_y + $unit_bottom + 0.5}]

    # CASCODE-GATE AND PIN RC
    # A resistor's inner end goes up to its track; the MIM's top plate comes down to the same
    # track on a tab, which must stay 1.34 um off the bottom plate.
    set x $mim_x
    set return_bottom [expr {$mim_bottom + [dict get $cascode_rc mim] + 0.4}]
    set return_top [expr {$return_bottom + 1.2}]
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

        # Bottom plate: its own strap up to the MIM return, and to the ring
        set plate_top [expr {$mim_bottom + $mim + 0.4}]
        paint_rect m3 [expr {$x + 0.5}] $plate_top [expr {$x + $mim + 1.36}] $return_top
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

    # MIM RETURN
    # The bottom plates return to the vss bar on metal3: a bar over the plates' straps, a spine
    # down the right side and a bar along the bottom, which lands on the vss bar at both ends.
    paint_rect m3 [expr {$mim_x + 0.5}] $return_bottom [expr {$spine_x + $spine_width}] $return_top
    paint_rect m3 $spine_x 0 [expr {$spine_x + $spine_width}] $return_top
    paint_rect m3 $ring_left 0 [expr {$spine_x + $spine_width}] $vss_height
    foreach x1 [list [expr {$ring_left + 0.2}] [expr {$spine_x + 0.2}]] {
        set x2 [expr {$x1 + ($x1 > $spine_x ? $spine_width - 0.4 : 2.0)}]
        via 2 $x1 0.2 $x2 [expr {$vss_height - 0.2}]
        via 1 $x1 0.2 $x2 [expr {$vss_height - 0.2}]
    }

    # P-TAP RING
    # The generator's metal1 stops short of every corner, so the sides are joined on metal1 here.
    box values [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um
    sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] [dict merge $sky130::ruleset {
        plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1
        viagb 90 viagt 90 viagl 90 viagr 90}]
    foreach {x1 y1 x2 y2} [list $ring_left $ring_bottom $ring_right $ring_bottom $ring_left $ring_top $ring_right $ring_top \
                              $ring_left $ring_bottom $ring_left $ring_top $ring_right $ring_bottom $ring_right $ring_top] {
        paint_rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    }

    # PORTS
    foreach net {a s vdump out} {
        lassign [dict get [dict merge $buses [list out $out_bus]] $net] y1 y2
        pin $net metal2 $edge $y1 [expr {$edge + 0.5}] $y2
    }
    pin in metal2 [expr {$in_x - 0.18}] 0 [expr {$in_x + 0.18}] 0.5
    pin ib metal2 [expr {$ib_x - 0.18}] 0 [expr {$ib_x + 0.18}] 0.5
    pin vss metal1 [expr {$mt_x - 3.97}] 0 [expr {$mt_x + 3.97}] 0.5

    close $record_stream
    gds write build/layout/$name.gds
}

file mkdir build/layout
foreach {name stage} $stages {
    draw_stage $name $stage
}
quit -noprompt
