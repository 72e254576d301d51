# ----------------------------------------------------------------------------
# wicorr_bank.tcl  Output bank layout from the kit's generators
# ----------------------------------------------------------------------------

set out_dir build/layout
file mkdir $out_dir

foreach key {gate_to_polycont contact_size poly_surround gate_extension} {
    set $key [dict get $sky130::ruleset $key]
}

# ---- floorplan -------------------------------------------------------------
# Columns left to right, the same order for the bottom and the cascode row
set order {dummy 1 2 3 4 ref ref 4 3 2 1 dummy}

set pitch      7.0
set bottom_w   15
set bottom_l   6
set cascode_w  12
set cascode_l  1.2
set halves     {-1.1 1.1}
set diode_w    1
set diode_l    4

# Channel centres, bottom row at y = 0, with a substrate tap line between rows
set bottom_y   0.0
set tap_y      [expr {$bottom_y + $bottom_w / 2.0 + 0.5}]
set cascode_y  [expr {$tap_y + 0.5 + $cascode_w / 2.0}]
set diode_y    [expr {$cascode_y + $cascode_w / 2.0 + 1.7}]
set middle_x   [expr {5.5 * $pitch}]

# The generator centres the cell on its outline, so the channel sits this far
# from the origin, away from the side that carries the poly contact.
set lift [expr {($gate_to_polycont + $contact_size / 2.0 + $poly_surround - $gate_extension) / 2.0}]

# Guard ring contact centre lines
set ring_west  -3.9
set ring_east  [expr {11 * $pitch + 3.9}]
set ring_south -9.3
set ring_north [expr {$diode_y + 1.1}]

# Track heights over the rows
set bottom_tracks  {vss -6.0  n1 -3.6  n2 -1.2  n3 1.2  n4 3.6  nref 6.0}
set cascode_tracks {iref -4.8  out4 -2.4  out3 0.0  out2 2.4  out1 4.8}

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

proc track_y {tracks net row_y} {
    return [expr {$row_y + [dict get $tracks $net]}]
}

# ---- device cells ----------------------------------------------------------
proc make_device {cell w l contact_side} {
    load $cell -silent
    set top    [expr {$contact_side eq "north"}]
    set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}]]]
    sky130::sky130_fd_pr__nfet_01v8_draw $params
}

make_device wicorr_bank_bottom  $bottom_w  $bottom_l  south
make_device wicorr_bank_cascode $cascode_w $cascode_l north
make_device wicorr_bank_diode   $diode_w   $diode_l   south

load wicorr_bank_draft -silent
box values 0 0 0 0

proc place {cell x y contact_side} {
    global lift
    set origin_y [expr {$contact_side eq "north" ? $y + $lift : $y - $lift}]
    getcell $cell child 0 0 parent ${x}um ${origin_y}um
}

# ---- units -----------------------------------------------------------------
for {set i 0} {$i < 12} {incr i} {
    set x [expr {$i * $pitch}]
    place wicorr_bank_bottom  $x $bottom_y  south
    foreach half $halves {
        place wicorr_bank_cascode [expr {$x + $half}] $cascode_y north
    }
}
place wicorr_bank_diode $middle_x $diode_y south

# Source and drain strap centres, drain on the west side of every unit
set bottom_sd  [expr {$bottom_l / 2.0 + 0.145}]
set cascode_sd [expr {$cascode_l / 2.0 + 0.145}]
set diode_sd   [expr {$diode_l / 2.0 + 0.145}]
set strap      0.115

# Row edges and gate contact metal, from the generator's contact rules
set bottom_top      [expr {$bottom_y + $bottom_w / 2.0}]
set cascode_bottom  [expr {$cascode_y - $cascode_w / 2.0}]
set bottom_gate_lo  [expr {$bottom_y - $bottom_w / 2.0 - 0.39}]
set bottom_gate_hi  [expr {$bottom_y - $bottom_w / 2.0 - 0.16}]
set cascode_gate_lo [expr {$cascode_y + $cascode_w / 2.0 + 0.16}]
set cascode_gate_hi [expr {$cascode_y + $cascode_w / 2.0 + 0.39}]

# ---- guard ring ------------------------------------------------------------
box values [expr {($ring_west + $ring_east) / 2.0}]um [expr {($ring_south + $ring_north) / 2.0}]um \
    [expr {($ring_west + $ring_east) / 2.0}]um [expr {($ring_south + $ring_north) / 2.0}]um
sky130::guard_ring [expr {$ring_east - $ring_west}] [expr {$ring_north - $ring_south}] \
    [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
        sub_type psub full_metal 1 viagb 96 viagt 96 viagl 94 viagr 94]]

# Close the metal ring at the corners
rect metal1 [expr {$ring_west - $strap}] [expr {$ring_south - $strap}] [expr {$ring_east + $strap}] [expr {$ring_south + $strap}]
rect metal1 [expr {$ring_west - $strap}] [expr {$ring_north - $strap}] [expr {$ring_east + $strap}] [expr {$ring_north + $strap}]
rect metal1 [expr {$ring_west - $strap}] [expr {$ring_south - $strap}] [expr {$ring_west + $strap}] [expr {$ring_north + $strap}]
rect metal1 [expr {$ring_east - $strap}] [expr {$ring_south - $strap}] [expr {$ring_east + $strap}] [expr {$ring_north + $strap}]

# Tap line between the rows, so no diffusion lies 15 um or more from a tap
box values [expr {($ring_west + $ring_east) / 2.0}]um ${tap_y}um [expr {($ring_west + $ring_east) / 2.0}]um ${tap_y}um
sky130::draw_contact [expr {$ring_east - $ring_west}] 0 0.06 0.08 $contact_size psd psc li horz

# ---- tracks ----------------------------------------------------------------
set edge_west [expr {$ring_west - 0.2}]
set edge_east [expr {$ring_east + 0.2}]

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

set vss_y [track_y $bottom_tracks vss $bottom_y]
track $vss_y $edge_west $edge_east
via1 $ring_west $vss_y
via1 $ring_east $vss_y

foreach net {iref out1 out2 out3 out4} {
    track [track_y $cascode_tracks $net $cascode_y] $edge_west $edge_east
}

# Each inner node joins the drains of its two bottom units
foreach net {n1 n2 n3 n4 nref} name {1 2 3 4 ref} {
    set columns [lsearch -all $order $name]
    set x1 [expr {[lindex $columns 0] * $pitch - $bottom_sd}]
    set x2 [expr {[lindex $columns end] * $pitch - $bottom_sd}]
    track [track_y $bottom_tracks $net $bottom_y] [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
}

# ---- column wiring ---------------------------------------------------------
for {set i 0} {$i < 12} {incr i} {
    set x    [expr {$i * $pitch}]
    set name [lindex $order $i]

    via1 [expr {$x + $bottom_sd}] $vss_y

    # Bottom source down onto the tap line
    rect metal1 [expr {$x + $bottom_sd - $strap}] $bottom_top [expr {$x + $bottom_sd + $strap}] [expr {$tap_y + 0.145}]
    box values [expr {$x + $bottom_sd - 0.085}]um [expr {$tap_y - 0.085}]um [expr {$x + $bottom_sd + 0.085}]um [expr {$tap_y + 0.085}]um
    sky130::mcon_draw vert

    if {$name eq "dummy"} {
        # Dummy straps, gates and bodies all on vss
        rect metal1 [expr {$x - $bottom_sd - $strap}] $bottom_top [expr {$x + $bottom_sd + $strap}] $cascode_bottom
        rect metal1 [expr {$x - 0.5}] $ring_south [expr {$x + 0.5}] $bottom_gate_hi
        foreach half $halves {
            rect metal1 [expr {$x + $half - $cascode_l / 2.0 + 0.02}] $cascode_gate_lo [expr {$x + $half + $cascode_l / 2.0 - 0.02}] $ring_north
        }
        continue
    }

    if {$name eq "ref"} {
        set bottom_net nref
        set top_net    iref
    } else {
        set bottom_net n$name
        set top_net    out$name
    }

    # Bottom drain up to both cascode sources
    set jog_lo [expr {$tap_y - 0.15}]
    set jog_hi [expr {$tap_y + 0.15}]
    rect metal1 [expr {$x - $bottom_sd - $strap}] $bottom_top [expr {$x - $bottom_sd + $strap}] $jog_hi
    rect metal1 [expr {$x - $bottom_sd - $strap}] $jog_lo [expr {$x + [lindex $halves end] + $cascode_sd + $strap}] $jog_hi
    foreach half $halves {
        rect metal1 [expr {$x + $half + $cascode_sd - $strap}] $jog_lo [expr {$x + $half + $cascode_sd + $strap}] $cascode_bottom
        via1 [expr {$x + $half - $cascode_sd}] [track_y $cascode_tracks $top_net $cascode_y]
    }

    via1 [expr {$x - $bottom_sd}] [track_y $bottom_tracks $bottom_net $bottom_y]
}

# ---- gate lines ------------------------------------------------------------
set first_x [expr {1 * $pitch}]
set last_x  [expr {10 * $pitch}]
rect metal1 [expr {$first_x - $bottom_l / 2.0 + 0.02}] $bottom_gate_lo [expr {$last_x + $bottom_l / 2.0 - 0.02}] $bottom_gate_hi
rect metal1 [expr {$first_x + [lindex $halves 0] - $cascode_l / 2.0 + 0.02}] $cascode_gate_lo \
    [expr {$last_x + [lindex $halves end] + $cascode_l / 2.0 - 0.02}] $cascode_gate_hi

# Bottom gates up to the reference cascode drains on metal3
set iref_y [track_y $cascode_tracks iref $cascode_y]
set via1_y [expr {$bottom_gate_lo - 0.6}]
set via2_y [expr {$via1_y - 0.55}]
rect metal1 [expr {$middle_x - 0.18}] [expr {$via1_y - 0.13}] [expr {$middle_x + 0.18}] $bottom_gate_hi
via1 $middle_x $via1_y
rect metal2 [expr {$middle_x - 0.18}] [expr {$via2_y - 0.19}] [expr {$middle_x + 0.18}] [expr {$via1_y + 0.18}]
via2 $middle_x $via2_y
via2 $middle_x $iref_y
rect metal3 [expr {$middle_x - 0.15}] $via2_y [expr {$middle_x + 0.15}] $iref_y

# ---- cascode bias diode ----------------------------------------------------
# Gate and drain down into the icas line, source up to the ring. The diode
# sits clear of the cascode poly contacts, so its gate contact is joined to
# the line by a metal1 block.
set diode_bottom [expr {$diode_y - $diode_w / 2.0}]
set diode_top    [expr {$diode_y + $diode_w / 2.0}]
rect metal1 [expr {$middle_x - $diode_sd - $strap}] $cascode_gate_lo [expr {$middle_x + $diode_l / 2.0 - 0.02}] [expr {$diode_bottom - 0.16}]
rect metal1 [expr {$middle_x - $diode_sd - $strap}] $cascode_gate_lo [expr {$middle_x - $diode_sd + $strap}] $diode_bottom
rect metal1 [expr {$middle_x + $diode_sd - $strap}] $diode_top [expr {$middle_x + $diode_sd + $strap}] $ring_north

# ---- flatten and label -----------------------------------------------------
flatten wicorr_bank
load wicorr_bank

proc port_label {net layer x y index} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
    port make $index
}

port_label vss  metal1 [expr {$ring_west + 2.0}] $ring_south 1
port_label iref metal2 [expr {$edge_west + 0.3}] $iref_y 2
port_label icas metal1 [expr {$first_x}] [expr {($cascode_gate_lo + $cascode_gate_hi) / 2.0}] 3
foreach net {out1 out2 out3 out4} index {4 5 6 7} {
    port_label $net metal2 [expr {$edge_west + 0.3}] [track_y $cascode_tracks $net $cascode_y] $index
}

# ---- write -----------------------------------------------------------------
select top cell
drc check
drc catchup
puts "drc_count = [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC $why : [lrange $boxes 0 3]" }
cd $out_dir
save wicorr_bank
gds write wicorr_bank
quit -noprompt
