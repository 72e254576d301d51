# ----------------------------------------------------------------------------
# wicorr_core.tcl  Bandgap core layout from the kit's generators
# ----------------------------------------------------------------------------

set out_dir build/layout
file mkdir $out_dir

# ---- helpers ---------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc via3 {x y} {
    box values [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}

proc mcon {x y} {
    box values [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    sky130::mcon_draw vert
}

# A section's pin is a metal2 pad that the top reaches from metal3
proc pin {net x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c metal2
}

# ---- PNP array -------------------------------------------------------------
proc draw_core_pnp {} {

    # ---- floorplan ---------------------------------------------------------
    # Rows bottom to top, Q1 in the centre
    set rows   {{q2_7 q2_6 q2_5} {q2_8 q1 q2_4} {q2_1 q2_2 q2_3}}

    # The kit's array step. Neighbouring collector rings touch and merge, and
    # the bases stay exactly 1.27 um apart (nwell.2a), so no tighter step is clean.
    set pitch  6.44
    set size   6.7
    set centre 3.35
    set width  [expr {2 * $pitch + $size}]

    # Emitter centres of the three columns (and rows)
    set c0 $centre
    set c1 [expr {$pitch + $centre}]
    set c2 [expr {2 * $pitch + $centre}]

    # Outer collector ring, li centre line and metal1 strap
    set ring_mid   0.38
    set strap_in   0.75
    set strap_out  0.13
    set pin_south  0.45
    set pin_north  [expr {$width - $pin_south}]

    # Emitter straps, na west of the middle column and e2 east of it
    set na_x       [expr {$c1 - 0.8}]
    set e2_x       [expr {$c1 + 0.8}]

    load wicorr_core_pnp -silent

    # ---- devices -----------------------------------------------------------
    foreach row $rows j {0 1 2} {
        foreach name $row i {0 1 2} {
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            box values ${x}um ${y}um ${x}um ${y}um
            magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
        }
    }

    # ---- base ties ---------------------------------------------------------
    # Each base ring joins the collector ring around it on all four sides
    foreach j {0 1 2} {
        foreach i {0 1 2} {
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            rect locali [expr {$x + 0.5}] [expr {$y + 3.05}] [expr {$x + 1.1}] [expr {$y + 3.65}]
            rect locali [expr {$x + 5.6}] [expr {$y + 3.05}] [expr {$x + 6.2}] [expr {$y + 3.65}]
            rect locali [expr {$x + 3.05}] [expr {$y + 0.5}] [expr {$x + 3.65}] [expr {$y + 1.1}]
            rect locali [expr {$x + 3.05}] [expr {$y + 5.6}] [expr {$x + 3.65}] [expr {$y + 6.2}]
        }
    }

    # ---- collector ring ----------------------------------------------------
    set far_in  [expr {$width - $strap_in}]
    set far_out [expr {$width - $strap_out}]
    set far_mid [expr {$width - $ring_mid}]
    rect metal1 $strap_out $strap_out $far_out $strap_in
    rect metal1 $strap_out $far_in    $far_out $far_out
    rect metal1 $strap_out $strap_out $strap_in $far_out
    rect metal1 $far_in    $strap_out $far_out  $far_out

    for {set k 0} {$k < 31} {incr k} {
        set along [expr {1.09 + $k * 0.58}]
        mcon $along $ring_mid
        mcon $along $far_mid
        mcon $ring_mid $along
        mcon $far_mid  $along
    }

    # ---- emitters ----------------------------------------------------------
    # Q2 emitters on a metal1 loop through the outer cells
    rect metal1 [expr {$c0 - 0.5}] [expr {$c0 - 0.5}] [expr {$c2 + 0.5}] [expr {$c0 + 0.5}]
    rect metal1 [expr {$c0 - 0.5}] [expr {$c2 - 0.5}] [expr {$c2 + 0.5}] [expr {$c2 + 0.5}]
    rect metal1 [expr {$c0 - 0.5}] [expr {$c0 - 0.5}] [expr {$c0 + 0.5}] [expr {$c2 + 0.5}]
    rect metal1 [expr {$c2 - 0.5}] [expr {$c0 - 0.5}] [expr {$c2 + 0.5}] [expr {$c2 + 0.5}]

    # Q1 and the loop leave the same way, three vias and a metal2 strap south
    foreach {x y} [list $na_x $c1 $e2_x $c0] {
        foreach dy {-0.5 0 0.5} {
            via1 $x [expr {$y + $dy}]
        }
        rect metal2 [expr {$x - 0.3}] $pin_south [expr {$x + 0.3}] [expr {$y + 0.8}]
    }

    # ---- pins --------------------------------------------------------------
    pin na  $na_x $pin_south
    pin e2  $e2_x $pin_south
    foreach {x y} [list $c0 $pin_south $c2 $pin_south $c1 $pin_north] {
        via1 $x $y
        pin vss $x $y
    }
}

# ---- resistor array --------------------------------------------------------
proc draw_core_res {} {

    # ---- floorplan ---------------------------------------------------------
    # Active positions 0..79 left to right, R0 in the middle
    set order {}
    for {set p 0} {$p < 80} {incr p} {
        if {$p >= 38 && $p <= 40} {
            lappend order r0
        } elseif {($p < 38) == ($p % 2 == 0)} {
            lappend order r2a
        } else {
            lappend order r2b
        }
    }

    # The ring's pwell reaches 0.265 um past its contact centre line, so the
    # outline starts at the origin. The ring sits 0.48 um from the poly.
    set pitch_x    1.89
    set pitch_y    5.79
    set ring_west  0.265
    set ring_south 0.265

    # Column c = 0 and 81 are the dummy columns, c = p + 1 the active ones
    set first_x    [expr {$ring_west + 1.27}]
    set middle_x   [expr {$first_x + 40.5 * $pitch_x}]
    set yc         [expr {$ring_south + 36.35}]
    set ring_east  [expr {$first_x + 81 * $pitch_x + 1.27}]
    set ring_north [expr {$yc + 36.35}]

    # Offsets from the array centre: end head, dummy unit, tracks in the end heads
    set end_head   28.045
    set dummy_y    32.715
    set plate_y    29.645
    set track_a    27.35
    set track_b    27.9
    set track_c    28.6
    set bus_y      [expr {$yc + 33.6}]
    set pin_y      [expr {$ring_north - 0.45}]

    # ---- device cells ------------------------------------------------------
    set unit [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
        [dict create w 1.41 l 1.98 roverlap 1 guard 0]]

    load wicorr_core_res_array -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge $unit [dict create nx 80 m 10 vias 0]]

    load wicorr_core_res_column -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge $unit [dict create nx 1 m 10]]

    load wicorr_core_res_row -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge $unit [dict create nx 82 m 1]]

    load wicorr_core_res -silent
    box values 0 0 0 0

    # ---- placement ---------------------------------------------------------
    getcell wicorr_core_res_array  child 0 0 parent ${middle_x}um ${yc}um
    getcell wicorr_core_res_column child 0 0 parent ${first_x}um ${yc}um
    getcell wicorr_core_res_column child 0 0 parent [expr {$first_x + 81 * $pitch_x}]um ${yc}um
    getcell wicorr_core_res_row    child 0 0 parent ${middle_x}um [expr {$yc + $dummy_y}]um
    getcell wicorr_core_res_row    child 0 0 parent ${middle_x}um [expr {$yc - $dummy_y}]um

    # ---- guard ring --------------------------------------------------------
    box values [expr {($ring_west + $ring_east) / 2.0}]um ${yc}um [expr {($ring_west + $ring_east) / 2.0}]um ${yc}um
    sky130::guard_ring [expr {$ring_east - $ring_west}] [expr {$ring_north - $ring_south}] \
        [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
            sub_type psub full_metal 1 viagb 96 viagt 96 viagl 94 viagr 94]]

    set outer_west  [expr {$ring_west - 0.115}]
    set outer_east  [expr {$ring_east + 0.115}]
    set outer_south [expr {$ring_south - 0.115}]
    set outer_north [expr {$ring_north + 0.115}]
    rect metal1 $outer_west $outer_south $outer_east [expr {$ring_south + 0.115}]
    rect metal1 $outer_west [expr {$ring_north - 0.115}] $outer_east $outer_north
    rect metal1 $outer_west $outer_south [expr {$ring_west + 0.115}] $outer_north
    rect metal1 [expr {$ring_east - 0.115}] $outer_south $outer_east $outer_north

    # ---- dummies -----------------------------------------------------------
    # Metal1 plates over the dummy rows and columns tie every dummy head to the ring
    rect metal1 $outer_west [expr {$yc + $plate_y}] $outer_east $outer_north
    rect metal1 $outer_west $outer_south $outer_east [expr {$yc - $plate_y}]
    rect metal1 $outer_west $outer_south [expr {$first_x + 0.6}] $outer_north
    rect metal1 [expr {$first_x + 81 * $pitch_x - 0.6}] $outer_south $outer_east $outer_north

    # ---- strings -----------------------------------------------------------
    set column_x {}
    for {set p 0} {$p < 80} {incr p} {
        lappend column_x [expr {$first_x + ($p + 1) * $pitch_x}]
    }

    # Contact, metal1 pad and via1 on a head
    set stack {{x y} {
        mcon $x $y
        rect metal1 [expr {$x - 0.22}] [expr {$y - 0.2}] [expr {$x + 0.22}] [expr {$y + 0.2}]
        via1 $x $y
    }}

    # Each string snakes through its own columns from the top of the first.
    # Links jump over other columns, so R2a links run on metal1 in track a,
    # R2b links on metal2 in track b and the adjacent R0 columns join on li.
    foreach name {r2a r2b r0} {
        set columns [lsearch -all $order $name]
        for {set k 0} {$k < [llength $columns] - 1} {incr k} {
            set x1   [lindex $column_x [lindex $columns $k]]
            set x2   [lindex $column_x [lindex $columns [expr {$k + 1}]]]
            set side [expr {$k % 2 == 0 ? -1 : 1}]
            switch $name {
                r2a {
                    set y [expr {$yc + $side * $track_a}]
                    mcon $x1 $y
                    mcon $x2 $y
                    rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.145}] [expr {$x2 + 0.145}] [expr {$y + 0.145}]
                }
                r2b {
                    set y [expr {$yc + $side * $track_b}]
                    apply $stack $x1 $y
                    apply $stack $x2 $y
                    rect metal2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
                }
                r0 {
                    set y [expr {$yc + $side * $end_head}]
                    rect li $x1 [expr {$y - 0.8}] $x2 [expr {$y + 0.8}]
                }
            }
        }
    }

    # ---- string ends -------------------------------------------------------
    # na down into R2a at position 0
    set x [lindex $column_x 0]
    apply $stack $x [expr {$yc + $track_a}]
    rect metal2 [expr {$x - 0.2}] [expr {$yc + $track_a - 0.2}] [expr {$x + 0.2}] $pin_y
    pin na $x $pin_y

    # nb bus from R2b at position 1 to R0 at position 38
    foreach p {1 38} {
        set x [lindex $column_x $p]
        apply $stack $x [expr {$yc + $track_b}]
        rect metal2 [expr {$x - 0.2}] [expr {$yc + $track_b - 0.2}] [expr {$x + 0.2}] [expr {$bus_y + 0.2}]
    }
    rect metal2 [expr {[lindex $column_x 1] - 0.2}] [expr {$bus_y - 0.2}] [expr {[lindex $column_x 38] + 0.2}] [expr {$bus_y + 0.2}]
    set x [lindex $column_x 1]
    rect metal2 [expr {$x - 0.2}] $bus_y [expr {$x + 0.2}] $pin_y
    pin nb $x $pin_y

    # R2b ends at the top of position 78, R2a at the bottom of position 79
    set x [lindex $column_x 78]
    mcon $x [expr {$yc + $track_b}]
    rect metal1 [expr {$x - 0.145}] [expr {$yc + $track_b - 0.145}] [expr {$x + 0.145}] [expr {$yc + $plate_y + 0.1}]
    set x [lindex $column_x 79]
    mcon $x [expr {$yc - $track_a}]
    rect metal1 [expr {$x - 0.145}] [expr {$yc - $plate_y - 0.1}] [expr {$x + 0.145}] [expr {$yc - $track_a + 0.145}]

    # e2 at the bottom of position 40, outside the R2b link in track b
    set x [lindex $column_x 40]
    apply $stack $x [expr {$yc - $track_c}]
    pin e2 $x [expr {$yc - $track_c}]

    # ---- taps --------------------------------------------------------------
    # ina six units above the entry of R2a's 16th column, inb two above R2b's
    set x [lindex $column_x 30]
    apply $stack $x [expr {$yc + 1 * $pitch_y}]
    pin ina $x [expr {$yc + 1 * $pitch_y}]
    set x [lindex $column_x 31]
    apply $stack $x [expr {$yc - 3 * $pitch_y}]
    pin inb $x [expr {$yc - 3 * $pitch_y}]

    # ---- vss pins ----------------------------------------------------------
    foreach p {8 20 32 44 56 68 79} {
        set x [lindex $column_x $p]
        via1 $x $pin_y
        pin vss $x $pin_y
    }
}

# ---- PMOS row --------------------------------------------------------------
proc draw_core_mos {} {

    # ---- floorplan ---------------------------------------------------------
    # Columns left to right, mirror below and cascode above in each
    set order  {dummy sns a1 b1 ref1 ref2 cas ref3 ref4 b2 a2 ota dummy}
    set drains {
        sns  isense  a1   na    a2   na    b1   nb    b2   nb
        ref1 iref    ref2 iref  ref3 iref  ref4 iref  cas  icas  ota  iota
    }

    set pitch      7.0
    set mirror_w   5
    set cascode_w  10
    set strap      0.115

    # Source and drain strap centres from the channel centre, cascode drains
    # at two finger steps either side and sources at one
    set mirror_sd  2.145
    set finger     1.29
    set sink_sd    8.145

    # Guard ring contact centre lines sit inside the outline by the well
    # surround at the sides and by half a pin at the top and bottom
    set ring_west  0.265
    set first_x    [expr {$ring_west + 3.6}]
    set diode_x    [expr {$first_x + 12 * $pitch + 6.0}]
    set ring_east  [expr {$diode_x + 3.3}]
    set sink_west  [expr {$ring_east + 1.5}]
    set sink_x     [expr {$sink_west + 8.9}]
    set sink_east  [expr {$sink_x + 8.9}]

    # Channel centres and lines, bottom to top
    set ring_south 0.3
    set vbp_y      [expr {$ring_south + 1.2}]
    set mirror_y   [expr {$vbp_y + 0.32 + $mirror_w / 2.0}]
    set mirror_top [expr {$mirror_y + $mirror_w / 2.0}]
    set jog_y      [expr {$mirror_top + 0.6}]
    set cascode_lo [expr {$jog_y + 0.6}]
    set cascode_y  [expr {$cascode_lo + $cascode_w / 2.0}]
    set cascode_hi [expr {$cascode_y + $cascode_w / 2.0}]
    set vcp_y      [expr {$cascode_hi + 0.32}]
    set ring_north [expr {$vcp_y + 0.9}]
    set diode_y    [expr {$vcp_y - 0.32 - 0.25}]

    # Output tracks over the cascode row
    set tracks [dict create \
        nb     [expr {$cascode_y - 3.6}] \
        na     [expr {$cascode_y - 1.2}] \
        iref   [expr {$cascode_y + 1.2}] \
        isense [expr {$cascode_y + 3.6}] \
        icas   [expr {$cascode_y + 3.6}] \
        iota   [expr {$cascode_y + 3.6}]]
    set iota_y [dict get $tracks iota]
    set sink_y [expr {$iota_y - 0.275 - 1.5}]

    # The generator rounds the channel to the grid this far from the cell
    # origin, away from the poly contact side.
    set pfet_lift  0.18
    set nfet_lift  0.155

    # ---- device cells ------------------------------------------------------
    foreach {name kind w l fingers top} {
        mirror  pfet_01v8      5    4    1  0
        cascode pfet_01v8_lvt  10   1    4  1
        diode   pfet_01v8_lvt  0.5  4.5  1  1
        sink    nfet_01v8      3    16   1  1
    } {
        load wicorr_core_mos_$name -silent
        set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
            [dict create w $w l $l nf $fingers m 1 guard 0 topc $top botc [expr {!$top}]]]
        sky130::sky130_fd_pr__${kind}_draw $params
    }

    load wicorr_core_mos -silent
    box values 0 0 0 0

    # ---- devices -----------------------------------------------------------
    for {set i 0} {$i < 13} {incr i} {
        set x [expr {$first_x + $i * $pitch}]
        getcell wicorr_core_mos_mirror  child 0 0 parent ${x}um [expr {$mirror_y - $pfet_lift}]um
        getcell wicorr_core_mos_cascode child 0 0 parent ${x}um [expr {$cascode_y + $pfet_lift}]um
    }
    getcell wicorr_core_mos_diode child 0 0 parent ${diode_x}um [expr {$diode_y + $pfet_lift}]um
    getcell wicorr_core_mos_sink  child 0 0 parent ${sink_x}um [expr {$sink_y + $nfet_lift}]um

    # ---- guard rings -------------------------------------------------------
    # n-tap ring round the well for vdd, p-tap ring round the sink for vss
    foreach {west east diff contact sub} [list \
        $ring_west $ring_east nsd nsc nwell \
        $sink_west $sink_east psd psc psub] {
        box values [expr {($west + $east) / 2.0}]um [expr {($ring_south + $ring_north) / 2.0}]um \
            [expr {($west + $east) / 2.0}]um [expr {($ring_south + $ring_north) / 2.0}]um
        sky130::guard_ring [expr {$east - $west}] [expr {$ring_north - $ring_south}] \
            [dict merge $sky130::ruleset [dict create plus_diff_type $diff plus_contact_type $contact \
                sub_type $sub full_metal 1 viagb 96 viagt 96 viagl 94 viagr 94]]

        rect metal1 [expr {$west - $strap}] [expr {$ring_south - $strap}] [expr {$east + $strap}] [expr {$ring_south + $strap}]
        rect metal1 [expr {$west - $strap}] [expr {$ring_north - $strap}] [expr {$east + $strap}] [expr {$ring_north + $strap}]
        rect metal1 [expr {$west - $strap}] [expr {$ring_south - $strap}] [expr {$west + $strap}] [expr {$ring_north + $strap}]
        rect metal1 [expr {$east - $strap}] [expr {$ring_south - $strap}] [expr {$east + $strap}] [expr {$ring_north + $strap}]
    }

    # The ring generator leaves a fixed bounding box on the cell, which would
    # hide the outline from the parent, so it is removed.
    property FIXED_BBOX ""

    # ---- vdd ---------------------------------------------------------------
    # Mirror sources on a wide metal2 line, fed from both ring sides
    rect metal2 $ring_west [expr {$mirror_y - 0.5}] $ring_east [expr {$mirror_y + 0.5}]
    via1 $ring_west $mirror_y
    via1 $ring_east $mirror_y

    # ---- columns -----------------------------------------------------------
    for {set i 0} {$i < 13} {incr i} {
        set x    [expr {$first_x + $i * $pitch}]
        set name [lindex $order $i]

        if {$name eq "dummy"} {
            # Dummy gates, sources and drains all on the vdd ring
            rect metal1 [expr {$x - 2.8}] [expr {$ring_south - $strap}] [expr {$x + 2.8}] [expr {$ring_north + $strap}]
            via1 $x $mirror_y
            continue
        }

        # Mirror gate and source
        via1 $x $vbp_y
        via1 [expr {$x + $mirror_sd}] $mirror_y

        # Mirror drain over to both cascode sources
        rect metal1 [expr {$x - $mirror_sd - $strap}] [expr {$mirror_top - 0.1}] [expr {$x - $mirror_sd + $strap}] [expr {$jog_y + 0.15}]
        rect metal1 [expr {$x - $mirror_sd - $strap}] [expr {$jog_y - 0.15}] [expr {$x + $finger + $strap}] [expr {$jog_y + 0.15}]
        foreach source [list [expr {$x - $finger}] [expr {$x + $finger}]] {
            rect metal1 [expr {$source - $strap}] [expr {$jog_y - 0.15}] [expr {$source + $strap}] [expr {$cascode_lo + 0.1}]
        }

        # Cascode drains onto their track
        set track_y [dict get $tracks [dict get $drains $name]]
        foreach offset {-2 0 2} {
            via1 [expr {$x + $offset * $finger}] $track_y
        }
    }

    # ---- output tracks -----------------------------------------------------
    set spans [dict create]
    foreach {leg net} $drains {
        dict lappend spans $net [expr {$first_x + [lsearch $order $leg] * $pitch}]
    }
    dict for {net columns} $spans {
        set columns [lsort -real $columns]
        set x1 [expr {[lindex $columns 0] - 2.78}]
        set x2 [expr {[lindex $columns end] + 2.78}]
        if {$net eq "iota"} {
            set x2 [expr {$sink_x - 5.8}]
        }
        set y [dict get $tracks $net]
        rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }

    # na and nb drop to the south edge on metal1 between columns, under the
    # vdd and vbp lines, and come back up to metal2 at their pins.
    foreach net {na nb} column {5 6} {
        set x  [expr {$first_x + ($column + 0.5) * $pitch}]
        set y  [dict get $tracks $net]
        set lo [expr {$ring_south + 0.55}]
        via1 $x $y
        rect metal1 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $y
        via1 $x $lo
        rect metal2 [expr {$x - 0.15}] $ring_south [expr {$x + 0.15}] $lo
        pin $net $x $ring_south
    }

    # iref and the single legs rise to the north edge on metal2
    foreach net {iref isense icas iota} column {4.5 1 6 11} {
        set x [expr {$first_x + $column * $pitch}]
        rect metal2 [expr {$x - 0.2}] [dict get $tracks $net] [expr {$x + 0.2}] $ring_north
        pin $net $x $ring_north
    }

    # ---- vbp ---------------------------------------------------------------
    # Gate line under the mirrors, raised on metal1 in the first column gap
    set riser_x [expr {$first_x + 0.5 * $pitch}]
    set riser_y [expr {$ring_north - 0.55}]
    rect metal2 [expr {$riser_x - 0.2}] [expr {$vbp_y - 0.2}] [expr {$first_x + 11 * $pitch + 2.0}] [expr {$vbp_y + 0.2}]
    via1 $riser_x $vbp_y
    rect metal1 [expr {$riser_x - 0.15}] $vbp_y [expr {$riser_x + 0.15}] $riser_y
    via1 $riser_x $riser_y
    rect metal2 [expr {$riser_x - 0.15}] $riser_y [expr {$riser_x + 0.15}] $ring_north
    pin vbp $riser_x $ring_north

    # ---- vcp ---------------------------------------------------------------
    # Cascode gate line, then metal2 over the east dummy to the diode and sink
    set east_gap [expr {$first_x + 11.5 * $pitch}]
    set drain_x  [expr {$sink_x + $sink_sd}]
    rect metal1 [expr {$first_x + $pitch - 2.415}] [expr {$vcp_y - $strap}] [expr {$east_gap + 0.18}] [expr {$vcp_y + $strap}]
    via1 $east_gap $vcp_y
    rect metal2 [expr {$east_gap - 0.2}] [expr {$vcp_y - 0.2}] [expr {$drain_x + 0.2}] [expr {$vcp_y + 0.2}]
    rect metal2 [expr {$drain_x - 0.2}] $sink_y [expr {$drain_x + 0.2}] [expr {$vcp_y + 0.2}]
    via1 $drain_x $sink_y

    set pin_x [expr {$first_x + 7.5 * $pitch}]
    via1 $pin_x $vcp_y
    rect metal2 [expr {$pin_x - 0.15}] $vcp_y [expr {$pin_x + 0.15}] $ring_north
    pin vcp $pin_x $ring_north

    # ---- bias diode and sink -----------------------------------------------
    # Diode drain joined to its gate contact, source out to the east ring side
    rect metal1 [expr {$diode_x - 2.51}] [expr {$diode_y - 0.25}] [expr {$diode_x - 2.0}] [expr {$vcp_y + $strap}]
    rect metal1 [expr {$diode_x + 2.28}] [expr {$diode_y - 0.15}] $ring_east [expr {$diode_y + 0.15}]
    via1 $diode_x $vcp_y

    # Sink gate on iota, source out to the west side of its ring
    via1 [expr {$sink_x - 6.0}] $iota_y
    rect metal1 [expr {$sink_west - $strap}] [expr {$sink_y - 1.5}] [expr {$sink_x - $sink_sd + $strap}] [expr {$sink_y + 1.5}]

    # ---- supply pins -------------------------------------------------------
    foreach column {0 3.5 8.5 12} {
        set x [expr {$first_x + $column * $pitch}]
        foreach y [list $ring_south $ring_north] {
            via1 $x $y
            pin vdd $x $y
        }
    }
    foreach x [list [expr {$sink_x - 4.0}] [expr {$sink_x + 4.0}]] {
        foreach y [list $ring_south $ring_north] {
            via1 $x $y
            pin vss $x $y
        }
    }
}

# ---- sections --------------------------------------------------------------
# The resistor array at the bottom, the PNP array and the PMOS row above it.
# Every port leaves on the north edge, which faces the OTA and the bank.
draw_core_pnp
draw_core_res
draw_core_mos

set upper_y  75.5
set pnp_x    0.5
set mos_x    23.0

load wicorr_core_draft -silent
box values 0 0 0 0
getcell wicorr_core_res child 0 0 parent 0um 0um
getcell wicorr_core_pnp child 0 0 parent ${pnp_x}um ${upper_y}um
getcell wicorr_core_mos child 0 0 parent ${mos_x}um ${upper_y}um

# Section pins in core coordinates
proc at {x0 y0 x y} {
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}
set res_na    [at 0 0 3.425 72.515]
set res_nb    [at 0 0 5.315 72.515]
set res_ina   [at 0 0 60.125 42.405]
set res_inb   [at 0 0 62.015 19.245]
set res_e2    [at 0 0 79.025 8.015]
set res_vss   [at 0 0 18.545 72.515]
set res_vss_e [at 0 0 131.945 72.515]
set pnp_na    [at $pnp_x $upper_y 8.99 0.45]
set pnp_e2    [at $pnp_x $upper_y 10.59 0.45]
set pnp_vss   [at $pnp_x $upper_y 16.23 0.45]
set pnp_top   [at $pnp_x $upper_y 9.79 19.13]
set mos_na    [at $mos_x $upper_y 42.365 0.3]
set mos_nb    [at $mos_x $upper_y 49.365 0.3]
set mos_vss   [at $mos_x $upper_y 103.565 0.3]
set mos_top [dict create \
    vdd    [at $mos_x $upper_y 3.865 19.24] \
    vbp    [at $mos_x $upper_y 7.365 19.24] \
    isense [at $mos_x $upper_y 10.865 19.24] \
    iref   [at $mos_x $upper_y 35.365 19.24] \
    icas   [at $mos_x $upper_y 45.865 19.24] \
    vcp    [at $mos_x $upper_y 56.365 19.24] \
    iota   [at $mos_x $upper_y 80.865 19.24]]

# ---- outer guard ring ------------------------------------------------------
set ring_west  -1.8
set ring_east  157.96
set ring_south -1.8
set ring_north 96.9
set port_y     98.0
set strap      0.115

box values [expr {($ring_west + $ring_east) / 2.0}]um [expr {($ring_south + $ring_north) / 2.0}]um \
    [expr {($ring_west + $ring_east) / 2.0}]um [expr {($ring_south + $ring_north) / 2.0}]um
sky130::guard_ring [expr {$ring_east - $ring_west}] [expr {$ring_north - $ring_south}] \
    [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
        sub_type psub full_metal 1 viagb 96 viagt 96 viagl 94 viagr 94]]
property FIXED_BBOX ""

rect metal1 [expr {$ring_west - $strap}] [expr {$ring_south - $strap}] [expr {$ring_east + $strap}] [expr {$ring_south + $strap}]
rect metal1 [expr {$ring_west - $strap}] [expr {$ring_north - $strap}] [expr {$ring_east + $strap}] [expr {$ring_north + $strap}]
rect metal1 [expr {$ring_west - $strap}] [expr {$ring_south - $strap}] [expr {$ring_west + $strap}] [expr {$ring_north + $strap}]
rect metal1 [expr {$ring_east - $strap}] [expr {$ring_south - $strap}] [expr {$ring_east + $strap}] [expr {$ring_north + $strap}]

# Bridges to the resistor array's ring, the PNP ring and the sink's ring
rect metal1 $ring_west 30.0 0.3 34.0
rect metal1 155.86 30.0 $ring_east 34.0
rect metal1 60.0 $ring_south 64.0 0.3
rect metal1 [expr {$pnp_x + 2.0}] [expr {$upper_y + 19.2}] [expr {$pnp_x + 6.0}] $ring_north
rect metal1 [expr {$mos_x + 101.0}] [expr {$upper_y + 19.2}] [expr {$mos_x + 113.0}] $ring_north

# ---- routing ---------------------------------------------------------------
# Metal3 runs north and south, metal4 east and west; the sections stop at metal2.
proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc bus {y x1 x2} {
    rect metal4 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# Pin up or down to a bus
proc drop {point bus_y} {
    lassign $point x y
    via2 $x $y
    riser $x $y $bus_y
    via3 $x $bus_y
}

# Nodes A and B and the Q2 emitters on buses over the gap between the rows
set e2_y 73.0
set na_y 74.0
set nb_y 75.0

foreach point [list $res_na $pnp_na $mos_na] { drop $point $na_y }
bus $na_y [lindex $res_na 0] [lindex $mos_na 0]

foreach point [list $res_nb $mos_nb] { drop $point $nb_y }
bus $nb_y [lindex $res_nb 0] [lindex $mos_nb 0]

foreach point [list $res_e2 $pnp_e2] { drop $point $e2_y }
bus $e2_y [lindex $pnp_e2 0] [lindex $res_e2 0]

# vss from the resistor ring to the PNP ring and to the sink's ring, on metal3
foreach {from to} [list $res_vss $pnp_vss $res_vss_e $mos_vss] {
    lassign $from x1 y1
    lassign $to x2 y2
    via2 $x1 $y1
    via2 $x2 $y2
    riser $x1 $y1 $y2
    rect metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y2 - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y2 + 0.2}]
}

# Taps straight up to the north edge over the PMOS row
foreach point [list $res_ina $res_inb] {
    lassign $point x y
    via2 $x $y
    riser $x $y $port_y
}

# Row outputs, bias lines and supplies up to the north edge
dict for {net point} $mos_top {
    lassign $point x y
    via2 $x $y
    riser $x $y $port_y
}
lassign $pnp_top x y
via2 $x $y
riser $x $y $port_y

# ---- flatten and label -----------------------------------------------------
flatten -nolabels wicorr_core
load wicorr_core

proc port_label {net layer x y index} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
    if {$index > 0} {
        port make $index
    }
}

set ports [dict merge $mos_top [dict create vss $pnp_top ina $res_ina inb $res_inb]]
foreach net {vdd vss vbp vcp ina inb iref icas iota isense} index {1 2 3 4 5 6 7 8 9 10} {
    port_label $net metal3 [lindex [dict get $ports $net] 0] [expr {$port_y - 0.1}] $index
}

# Inner nodes keep their schematic names in the extraction
port_label na metal4 [expr {[lindex $res_na 0] + 2.0}] $na_y 0
port_label nb metal4 [expr {[lindex $res_nb 0] + 2.0}] $nb_y 0
port_label e2 metal4 [expr {[lindex $pnp_e2 0] + 2.0}] $e2_y 0

# ---- write -----------------------------------------------------------------
select top cell
drc check
drc catchup
puts "drc_count = [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC $why : [lrange $boxes 0 3]" }
cd $out_dir
save wicorr_core
gds write wicorr_core
quit -noprompt
