# STAGE TABLE
# Each unit is drawn as fingers of equal width that add up to unit um. The row lists its strips
# from left to right, without the two end dummies. A strip holds two fingers that share their
# source column, with a drain column on each outer side, so every finger has the same strip length
# and the same neighbours. A strip named by one group holds two of its fingers; a strip of two
# names holds one finger of each, and both must share a gate. Groups are placed common-centroid
# about the row's centre, where A and S are fed and the transconductor sits.
set stages {
    vga1 {
        unit 12.0
        fingers 2
        pins {g0 g1}
        count {mc 10 md 1 g0 1 g1 2}
        row {mc mc mc mc g1 {md mc} g0 mc {mc md} g1 mc mc mc mc}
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

# Transconductor and replica, one row for both stages: the transconductor's fingers in two halves
# about the replica, which sits at the row's centre, so the replica shares the transconductor's
# diffusion and centroid
set transconductor {fingers 20 width 5}

# DC CURRENTS
# Worst DC current of each conductor over the locked corners at codes 0 and 31, in mA, from the
# chain's operating point, taken on the signed-off view and on the view with every transistor's
# drawn sa and sb, whichever is larger (make current-density). A riser is one diffusion column: a
# source column carries its strip's two fingers, a drain column one. The A and S shunts and straps
# carry the switches' current through the coil. Every width and cut count below is sized from here.
set currents {
    vga1 {
        a_bus 3.44 s_bus 0.75 vdump_bus 0.32 out_bus 3.19 vss_bar 3.61 ib 0.17
        a_shunt 0.75 s_shunt 0.75 a_strap 0.75 s_strap 0.75
        transconductor_drain 0.35 transconductor_source 0.35
        out_riser 0.16 a_riser 0.32 s_riser 0.25 vdump_riser 0.16
    }
    vga2 {
        a_bus 3.32 s_bus 1.75 vdump_bus 2.93 out_bus 1.86 vss_bar 3.50 ib 0.17
        a_shunt 1.75 s_shunt 1.75 a_strap 1.75 s_strap 1.75
        transconductor_drain 0.34 transconductor_source 0.34
        out_riser 0.14 a_riser 0.27 s_riser 0.13 vdump_riser 0.14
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

# Narrowest bus for A and S, which are kept wide for their resistance as well as their current;
# the cascode gate's track is kept wide for the same reason
set bus_floor {a 2.0 s 2.0 vdump 0.5}
set cas_track 1.0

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

proc range {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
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
proc record {conductor layer width units {cuts {}}} {
    global record_stream record_currents
    set key [lindex [split $conductor " "] 0]
    set boxes [lmap level {mcon via1 via2} {expr {[dict exists $cuts $level] ? [dict get $cuts $level] : ""}}]
    puts $record_stream [join [list $conductor $layer $width $units [dict get $record_currents $key] {*}$boxes] ,]
}

# One line for each drawn finger, read by tools/stress_netlist.py
proc record_finger {x y device} {
    global finger_stream
    puts $finger_stream [format "%.3f,%.3f,%s" $x $y $device]
}

# Strap from a column's end to a gate pad beside it, which sits 0.16 um beyond the diffusion's
# metal1 and overlaps the column by 0.02 um
proc pad_strap {x y_column y_pad} {
    paint_rect m1 [expr {$x - 0.115}] $y_column [expr {$x + 0.115}] $y_pad
}

# STAGE
proc draw_stage {name stage} {
    global cascode_rc pin_rc shared_pitch split_pitch bus_floor cas_track currents transconductor
    global record_stream record_currents finger_stream
    dict with stage {}
    set current [dict get $currents $name]
    set record_currents $current
    set record_stream [open build/layout/$name.conductors w]
    puts $record_stream "conductor,layer,width_um,units,table_ma,mcon_box,via1_box,via2_box"
    set finger_stream [open build/layout/$name.fingers w]
    puts $finger_stream "x_um,y_um,device"

    # Fingers of the row, strip by strip, checked against the unit counts
    set strip_fingers {}
    foreach strip $row {
        set tokens [expr {[llength $strip] == 1 ? [list $strip $strip] : $strip}]
        if {[llength $tokens] != 2} {
            error "$name: strip {$strip} holds [llength $tokens] fingers, not 2"
        }
        lappend strip_fingers $tokens
    }
    set placed [concat {*}$strip_fingers]
    foreach group [lsort -unique $placed] {
        if {![dict exists $count $group]} {
            error "$name: the row holds $group, which has no unit count"
        }
    }
    foreach {group number} $count {
        set found [llength [lsearch -all $placed $group]]
        if {$found != $number * $fingers} {
            error "$name: row holds $found $group fingers, not [expr {$number * $fingers}]"
        }
    }

    # Devices, in cells of this stage only: a cell already written by an earlier gds write
    # comes out without its resistor marker (86/20) the second time.
    set finger_width [expr {$unit / $fingers}]
    set half [expr {[dict get $transconductor fingers] / 2}]
    set mt_width [dict get $transconductor width]
    set mt_fingers [expr {2 * $half + 5}]
    device ${name}_unit nfet_01v8_lvt [list w $finger_width l 0.15 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0]
    device ${name}_transconductor nfet_01v8 [list w $mt_width l 0.15 nf $mt_fingers guard 0]
    device ${name}_rcas res_high_po_0p69 [list w 0.69 l [dict get $cascode_rc l] guard 0]
    device ${name}_rpin res_high_po_0p69 [list w 0.69 l [dict get $pin_rc l] guard 0]
    device ${name}_ccas cap_mim_m3_1 [list w [dict get $cascode_rc mim] l [dict get $cascode_rc mim]]
    device ${name}_cpin cap_mim_m3_1 [list w [dict get $pin_rc mim] l [dict get $pin_rc mim]]
    load $name

    # Offsets here are those of the generator's cells: a finger's diffusion edges and gate pad,
    # the transconductor row's columns (0.48 um apart) and pad rows, the resistors' end contacts.
    set unit_top [expr {$finger_width / 2.0 - 0.155}]
    set unit_bottom [expr {-$finger_width / 2.0 - 0.155}]
    set mt_half [expr {$mt_width / 2.0}]

    # Row of strips
    # Every strip is drawn drain, gate, source, gate, drain. The shared column takes the source of
    # the strip's first unit, and LVS judges the rest. Strips are a diffusion gap apart, so every
    # drain faces another strip's drain or an end dummy. The first dummy sits 2.8 um in, which puts
    # the outline's corner at the origin.
    set row_fingers [list [list 2.8 vss vss vss dummy]]
    set strips {}
    set x 2.8
    foreach tokens $strip_fingers {
        lassign [unit_nets [lindex $tokens 0]] gate source
        foreach group $tokens {
            if {[lindex [unit_nets $group] 0] ne $gate} {
                error "$name: strip {$tokens} mixes gates"
            }
        }
        set x [expr {$x + $split_pitch}]
        lassign $tokens left right
        lappend row_fingers [list $x $gate [lindex [unit_nets $left] 2] $source $left]
        lappend row_fingers [list [expr {$x + $shared_pitch}] $gate $source [lindex [unit_nets $right] 2] $right]
        lappend strips [list $x [expr {$x + $shared_pitch}] $gate]
        set x [expr {$x + $shared_pitch}]
    }
    set x [expr {$x + $split_pitch}]
    lappend row_fingers [list $x vss vss vss dummy]
    set row_left [lindex $row_fingers 0 0]
    set row_right [lindex $row_fingers end 0]
    set centre [expr {($row_left + $row_right) / 2.0}]

    # Transconductor row: dummy, half, shorted dummy, replica, off dummy, half, dummy. The off
    # dummy closes the replica's drain column, so its drain is ib and its gate and source vss.
    set roles [concat dummy [lrepeat $half mt] shorted replica off [lrepeat $half mt] dummy]
    set mt_nets {vss}
    foreach role $roles {
        set left [lindex $mt_nets end]
        switch $role {
            mt {lappend mt_nets [expr {$left eq "vss" ? "a" : "vss"}]}
            replica {lappend mt_nets ib}
            default {lappend mt_nets vss}
        }
    }
    if {[lindex $mt_nets [expr {$half + 1}]] ne "vss" || [lindex $mt_nets end] ne "vss"} {
        error "$name: the transconductor's halves need an even number of fingers"
    }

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

    # Vertical plan, from the bottom: the transconductor's pads sit 0.3 um over the vss bar, and
    # its gate runs on metal1 and metal3 along and over its top pad row, under the buses
    set mt_pad [expr {$mt_half + 0.39}]
    set mt_y [expr {$vss_height + 0.3 + $mt_pad}]
    set y [expr {$mt_y + $mt_pad + 0.8}]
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
        set height [expr {$net eq "cas" ? $cas_track : 0.5}]
        dict set tracks $net [list $y [expr {$y + $height}]]
        set y [expr {$y + $height + 0.4}]
    }
    set mim_bottom [expr {$y + 1.8}]

    # Horizontal plan: transconductor under the row's centre with a tap strip at each end, the
    # input's strap beyond the left tap and ib's beyond the right one, resistors to the right, the
    # MIM return's spine inside the ring's right side
    set mt_x $centre
    set mt_columns [lmap index [range 0 $mt_fingers] {expr {$mt_x + 0.48 * ($index - $mt_fingers / 2.0)}}]
    set tap_left [expr {[lindex $mt_columns 0] - 0.55}]
    set tap_right [expr {[lindex $mt_columns end] + 0.55}]
    set in_x [expr {$tap_left - 0.8}]
    set ib_x [expr {$tap_right + 0.8}]
    set drop_x [expr {max($row_right, $ib_x + 1.3)}]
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
    if {$in_x - 0.18 < $ring_left + 1.0} {
        error "$name: the row is too short for the transconductor under its centre"
    }

    # UNIT ROW
    foreach finger $row_fingers {
        place ${name}_unit [lindex $finger 0] $row_y
        record_finger [lindex $finger 0] [expr {$row_y + ($unit_top + $unit_bottom) / 2.0}] [lindex $finger 4]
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
            record "out_riser $x" m2 $riser_width [dict get $loads $x] [list mcon $mcon_box via1 $via_box]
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
            record "${net}_riser $x" m1 $strap_width [dict get $loads $x] [list mcon $mcon_box via1 $via_box]
        }
    }
    paint_rect m2 $edge [lindex $out_bus 0] [expr {[tcl::mathfunc::max {*}$risers] + $riser_width / 2.0}] [lindex $out_bus 1]
    record out_bus m2 $out_width 0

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
    tap_strip $tap_x $tap_y $finger_width
    paint_rect m1 $row_right [expr {$tap_y - $finger_width / 2.0 + 0.14}] [expr {$tap_x + 0.115}] [expr {$tap_y + $finger_width / 2.0 - 0.14}]

    # TRANSCONDUCTOR ROW
    place ${name}_transconductor $mt_x $mt_y
    set column_top [expr {$mt_y + $mt_half}]
    set column_bottom [expr {$mt_y - $mt_half}]
    set mt_groups {}
    set top_pads {}
    set index 0
    foreach role $roles {
        set x [expr {$mt_x + 0.48 * ($index - ($mt_fingers - 1) / 2.0)}]
        set side [expr {$index % 2 ? 1 : -1}]
        set finger_left [lindex $mt_columns $index]
        set finger_right [lindex $mt_columns [expr {$index + 1}]]
        record_finger $x $mt_y $role
        if {$role eq "mt"} {
            if {$index == 0 || [lindex $roles [expr {$index - 1}]] ne "mt"} {
                lappend mt_groups [list]
            }
            lset mt_groups end [concat [lindex $mt_groups end] [list [list $x $side]]]
        } else {
            # The gate pad joins the columns beside it that carry its gate's net
            set gate_net [expr {$role eq "replica" ? "ib" : "vss"}]
            foreach column [list $finger_left $finger_right] net [lrange $mt_nets $index [expr {$index + 1}]] {
                if {$net eq $gate_net} {
                    pad_strap $column [expr {$mt_y + $side * $mt_half}] [expr {$mt_y + $side * ($mt_half + 0.39)}]
                }
            }
        }
        incr index
    }

    # The shorted dummy's two source columns are one metal1 plate, so that the replica's source
    # reaches the via of the column beside it
    set shorted [lsearch $roles shorted]
    paint_rect m1 [expr {[lindex $mt_columns $shorted] - 0.115}] $column_bottom [expr {[lindex $mt_columns [expr {$shorted + 1}]] + 0.115}] $column_top

    # The generator contacts each gate finger at one end only. A poly bar along each pad row of a
    # half drives every finger of it from both ends, and metal1 joins the half's pads on each row.
    # The top row's metal1 of both halves rises into one bar over the dummies' pads, which runs on
    # over the left tap to the input's strap. Metal3 along the top pad row joins the bar again
    # over every free source column.
    set feeds {}
    set bar_low [expr {$mt_y + $mt_half + 0.53}]
    set bar_high [expr {$mt_y + $mt_half + 0.9}]
    foreach group $mt_groups {
        set first [lindex $group 0]
        set last [lindex $group end]
        foreach side {1 -1} {
            set left [expr {[lindex $first 0] - ([lindex $first 1] == $side ? 0.165 : 0.075)}]
            set right [expr {[lindex $last 0] + ([lindex $last 1] == $side ? 0.165 : 0.075)}]
            paint_rect poly $left [expr {$mt_y + $side * ($mt_half + 0.11)}] $right [expr {$mt_y + $side * ($mt_half + 0.44)}]
            set pads [lmap finger $group {if {[lindex $finger 1] != $side} continue; lindex $finger 0}]
            set outer [expr {$side == 1 ? $bar_high : $mt_y - $mt_half - 0.39}]
            paint_rect m1 [expr {[lindex $pads 0] - 0.145}] [expr {$mt_y + $side * ($mt_half + 0.16)}] [expr {[lindex $pads end] + 0.145}] $outer

            # A second contact at each finger's bare end between the row's first and last pads, on
            # one li bar, so that every finger inside the half is contacted at both ends
            set y1 [expr {$mt_y + $side * ($mt_half + 0.19)}]
            set y2 [expr {$mt_y + $side * ($mt_half + 0.36)}]
            paint_rect li [expr {[lindex $pads 0] - 0.165}] $y1 [expr {[lindex $pads end] + 0.165}] $y2
            foreach finger $group {
                lassign $finger x pad_side
                if {$pad_side == $side || $x < [lindex $pads 0] || $x > [lindex $pads end]} continue
                box values [expr {$x - 0.085}]um [expr {min($y1, $y2)}]um [expr {$x + 0.085}]um [expr {max($y1, $y2)}]um
                paint pc
                paint mcon
            }
            if {$side == 1} {
                lappend top_pads [lindex $pads 0] [lindex $pads end]
            }
        }
        # Via stacks over the half's source columns, clear of the drains' risers
        foreach column $mt_columns net $mt_nets {
            if {$net eq "vss" && $column > [lindex $first 0] && $column < [lindex $last 0]} {
                lappend feeds $column
            }
        }
    }
    paint_rect m1 [expr {$in_x - 0.18}] $bar_low [expr {[tcl::mathfunc::max {*}$top_pads] + 0.145}] $bar_high
    via 1 [expr {$in_x - 0.13}] [expr {$bar_low + 0.02}] [expr {$in_x + 0.13}] [expr {$bar_high - 0.02}]
    set feed_y [expr {$mt_y + $mt_half + 0.3}]
    foreach x $feeds {
        via 1 [expr {$x - 0.13}] [expr {$feed_y - 0.16}] [expr {$x + 0.13}] [expr {$feed_y + 0.1}]
        via 2 [expr {$x - 0.14}] [expr {$feed_y - 0.14}] [expr {$x + 0.14}] [expr {$feed_y + 0.14}]
    }
    via 2 [expr {$in_x - 0.14}] [expr {$feed_y - 0.14}] [expr {$in_x + 0.14}] [expr {$feed_y + 0.14}]
    paint_rect m3 [expr {$in_x - 0.19}] [expr {$feed_y - 0.18}] [expr {[tcl::mathfunc::max {*}$feeds] + 0.19}] [expr {$feed_y + 0.18}]
    paint_rect m2 [expr {$in_x - 0.18}] 0 [expr {$in_x + 0.18}] [expr {$bar_high + 0.03}]

    # Columns: drains on a rise to the A bus from the top half; sources on vss drop from the bottom
    # half into one metal2 plate, which lands on the vss bar along the row and carries the vss
    # port. The column of each half next to the replica keeps a strap of its own into the plate's
    # bottom band, because the plate must stay 0.28 um off the ib column's landing between them.
    # The ib column and its neighbour's via take the lower and upper part of the half, so their
    # widened metal1 never faces. ib leaves on metal3 under the row to its strap beyond the right
    # tap.
    set replica [lsearch $roles replica]
    set ib_column [lindex $mt_columns [expr {$replica + 1}]]
    set own_straps [list [lindex $mt_columns [expr {$replica - 1}]] [lindex $mt_columns [expr {$replica + 2}]]]
    set a_columns {}
    set plates {}
    foreach column $mt_columns net $mt_nets index [range 0 $mt_fingers] {
        if {$index == 0 || $index == $mt_fingers || $column == [lindex $mt_columns $replica]} continue
        set column_box [list [expr {$column - 0.085}] [expr {$mt_y - $mt_half + 0.2}] [expr {$column + 0.085}] [expr {$mt_y + $mt_half - 0.2}]]
        set load [expr {([lindex $roles [expr {$index - 1}]] eq "mt") + ([lindex $roles $index] eq "mt")}]
        switch $net {
            a {
                set via_box [list [expr {$column - 0.13}] [expr {$mt_y + 0.4}] [expr {$column + 0.13}] [expr {$mt_y + $mt_half - 0.2}]]
                via 1 {*}$via_box
                paint_rect m2 [expr {$column - 0.13}] [expr {$mt_y + 0.35}] [expr {$column + 0.13}] [lindex [dict get $buses a] 0]
                record "transconductor_drain $column" m2 0.26 $load [list mcon $column_box via1 $via_box]
                lappend a_columns $column
            }
            ib {
                set ib_y [expr {$mt_y - $mt_half + 0.7}]
                set via_box [list [expr {$column - 0.13}] [expr {$mt_y - $mt_half + 0.2}] [expr {$column + 0.13}] [expr {$mt_y - 1.45}]]
                via 1 {*}$via_box
                via 2 [expr {$column - 0.14}] [expr {$ib_y - 0.14}] [expr {$column + 0.14}] [expr {$ib_y + 0.14}]
                via 2 [expr {$ib_x - 0.14}] [expr {$ib_y - 0.14}] [expr {$ib_x + 0.14}] [expr {$ib_y + 0.14}]
                paint_rect m3 [expr {$column - 0.19}] [expr {$ib_y - 0.18}] [expr {$ib_x + 0.19}] [expr {$ib_y + 0.18}]
                paint_rect m2 [expr {$ib_x - 0.18}] 0 [expr {$ib_x + 0.18}] [expr {$ib_y + 0.19}]
                record ib m2 0.26 1 [list mcon $column_box via1 $via_box]
            }
            vss {
                set low [expr {$column == [lindex $own_straps 1] ? $mt_y - 1.25 : $mt_y - $mt_half + 0.2}]
                set via_box [list [expr {$column - 0.13}] $low [expr {$column + 0.13}] [expr {$mt_y - 0.4}]]
                via 1 {*}$via_box
                if {$column in $own_straps} {
                    paint_rect m2 [expr {$column - 0.13}] 0 [expr {$column + 0.13}] [expr {$mt_y - 0.35}]
                    set load [expr {$load + ($index == $replica - 1 ? 1 : 0)}]
                } else {
                    lappend plates $column
                }
                record "transconductor_source $column" m2 0.26 $load [list mcon $column_box via1 $via_box]
            }
        }
    }
    set plate_left [expr {[tcl::mathfunc::min {*}$plates] - 0.13}]
    set plate_right [expr {[tcl::mathfunc::max {*}$plates] + 0.13}]
    foreach part [list [lmap x $plates {if {$x > $mt_x} continue; set x}] [lmap x $plates {if {$x < $mt_x} continue; set x}]] {
        paint_rect m2 [expr {[tcl::mathfunc::min {*}$part] - 0.13}] 0 [expr {[tcl::mathfunc::max {*}$part] + 0.13}] [expr {$mt_y - 0.35}]
    }
    paint_rect m2 $plate_left 0 $plate_right $vss_height
    via 1 $plate_left 0.25 $plate_right [expr {$vss_height - 0.25}]

    # Tap strips beside the end dummies, each dropping on metal1 to the vss bar
    foreach x [list $tap_left $tap_right] {
        tap_strip $x $mt_y $mt_width
        paint_rect m1 [expr {$x - 0.115}] $vss_height [expr {$x + 0.115}] [expr {$mt_y + $mt_half - 0.14}]
    }

    # BUSES
    # A and S are fed at the row's centre. Each bus spans its own columns on metal2 with metal3 over
    # its whole length, and a metal4 strap of the bus's width brings it from its port on the left
    # edge to a via3 array at the centre. vdump, which only carries the dump current to its supply
    # branch, stays fed from the left edge on metal2.
    dict for {net span} $buses {
        lassign $span y1 y2
        set xs [lmap {x n} $columns {if {$n ne $net} continue; set x}]
        if {$net eq "a"} {lappend xs {*}$a_columns}
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        if {$net eq "vdump"} {
            paint_rect m2 $edge $y1 $x2 $y2
        } else {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
            paint_rect m2 $x1 $y1 $x2 $y2
            via 2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
            paint_rect m3 $x1 $y1 $x2 $y2
            set feed_box [list [expr {$centre - 1.0}] [expr {$y1 + 0.05}] [expr {$centre + 1.0}] [expr {$y2 - 0.05}]]
            via 3 {*}$feed_box
            paint_rect m4 $edge $y1 [expr {$centre + 1.0}] $y2
            record ${net}_shunt m3 [dict get $widths $net] 0 [list via2 [list $x1 $y1 $x2 $y2]]
            record ${net}_strap m4 [dict get $widths $net] 0
        }
        record ${net}_bus m2 [dict get $widths $net] 0
    }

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
        if {$net ne "cas"} {
            via 2 [expr {$tab_x - 0.15}] [expr {$y1 + 0.05}] [expr {$tab_x + 0.15}] [expr {$y2 - 0.05}]
        }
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
    # The cascode gate's track carries metal3 along its whole length, so that the far units' gates
    # see its MIM through a fraction of an ohm
    dict for {net ends} $track_ends {
        lassign [dict get $tracks $net] y1 y2
        set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.2}]
        paint_rect m2 $x1 $y1 $x2 $y2
        if {$net eq "cas"} {
            via 2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
            paint_rect m3 $x1 $y1 $x2 $y2
        }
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
    foreach net {vdump out} {
        lassign [dict get [dict merge $buses [list out $out_bus]] $net] y1 y2
        pin $net metal2 $edge $y1 [expr {$edge + 0.5}] $y2
    }
    foreach net {a s} {
        lassign [dict get $buses $net] y1 y2
        pin $net metal4 $edge $y1 [expr {$edge + 0.5}] $y2
    }
    pin in metal2 [expr {$in_x - 0.18}] 0 [expr {$in_x + 0.18}] 0.5
    pin ib metal2 [expr {$ib_x - 0.18}] 0 [expr {$ib_x + 0.18}] 0.5
    pin vss metal2 $plate_left 0 $plate_right 0.5

    close $record_stream
    close $finger_stream
    gds write build/layout/$name.gds
}

# A p-tap strip on li and metal1, as long as a finger of the given width. The contact's length is
# taken from a whole number of 0.34 um cut pitches, so that its end cuts keep 0.12 um of tap beyond
# them (licon.7).
proc tap_strip {x y width} {
    box values ${x}um ${y}um ${x}um ${y}um
    set cuts [expr {int(($width - 0.52) / 0.34 + 1e-6)}]
    sky130::draw_contact 0 [expr {0.34 * $cuts + 0.12}] 0.06 0.08 0.17 psd psc li vert
    via mcon [expr {$x - 0.085}] [expr {$y - $width / 2.0 + 0.2}] [expr {$x + 0.085}] [expr {$y + $width / 2.0 - 0.2}]
}

file mkdir build/layout
foreach {name stage} $stages {
    draw_stage $name $stage
}
quit -noprompt
