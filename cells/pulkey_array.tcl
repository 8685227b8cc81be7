# Pulkey array layout
#
# Draws pfcam_cell, the replica stage pfcam_replica from the same stage
# geometry, and the 16 x 16 array pulkey_array with its replica row, word
# switches and taps, under ordinary logic rules. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/pulkey_array.tcl
# It writes build/layout/pulkey_array.gds and the .mag files beside it.
#
# With PULKEY_TERNARY=1 in the environment it draws the ternary cell
# pfcam_ternary_cell (a second latch beside the first), the ternary replica
# stage pfcam_ternary_replica and the array pulkey_ternary_array from the same
# stage geometry, and writes build/layout/pulkey_ternary_array.gds.

# Device sizes (um); a change here is one line
set l_access 0.15       ;# MAL MAR
set l_pulldown 0.18     ;# MNL MNR, longer than minimum for leakage
set l_pullup 0.15       ;# MPL MPR
set w_storage 0.42      ;# all six storage devices
set l_compare 0.15      ;# MD1 MD0 MS1 MS0 (lvt)
set w_compare 0.42
set l_enable 0.15       ;# MEP
set w_enable 0.84
set l_restore 0.15      ;# MRS
set w_restore 0.42
set l_chain_pullup 0.15 ;# MPU
set w_chain_pullup 0.84
set l_reset 0.15        ;# MRT
set w_reset 0.42
set l_switch 0.15       ;# word switch
set w_switch 1.0

# Choose the cell: binary, or ternary when PULKEY_TERNARY is 1
set ternary [expr {[info exists ::env(PULKEY_TERNARY)] && $::env(PULKEY_TERNARY) eq "1"}]

# Size the array
set bits 16
set words 16
set replica_stages 16

# Name the output
set out_dir build/layout
file mkdir $out_dir
cd $out_dir

# Set rule distances (um)
set cut 0.17            ;# licon and mcon
set gate_cut 0.055      ;# licon to gate
set diff_cut 0.06       ;# diffusion past licon
set lvt_gap 0.415       ;# lvt gate to other gate, source-drain direction

snap internal
drc off

# Place drawings: x maps to origin_x + x, y to origin_y + flip * y (flip -1 mirrors a row)
set origin_x 0.0
set origin_y 0.0
set flip 1

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    global origin_x origin_y flip
    set xa [expr {$origin_x + $x1}]
    set xb [expr {$origin_x + $x2}]
    set ya [expr {$origin_y + $flip * $y1}]
    set yb [expr {$origin_y + $flip * $y2}]
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    box values [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

# Paint a contact cut of 0.17 um at its lower-left corner
proc cut {layer x y} {
    rect $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Label a port on a layer over a point
proc port {name layer x y} {
    global origin_x origin_y flip
    set x [expr {$origin_x + $x}]
    set y [expr {$origin_y + $flip * $y}]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# Label the ports that a cell and a replica stage share
proc label_stage_ports {} {
    global y_level_a cell_width y_pu_rail pu_width y_vdd_rail y_vss_rail
    port prev li 0.1 [expr {$y_level_a + 0.085}]
    port next li [expr {$cell_width - 0.1}] [expr {$y_level_a + 0.085}]
    port cb m4 0.2 0
    port pu m1 0.2 [expr {$y_pu_rail + $pu_width / 2.0}]
    port vdd m1 0.2 [expr {$y_vdd_rail + 0.115}]
    port vss m1 0.2 [expr {$y_vss_rail + 0.115}]
}

# Paint a poly contact with its poly pad (0.08 in y) and li pad (0.08 in x)
proc polycontact {x y} {
    rect poly [expr {$x - 0.05}] [expr {$y - 0.08}] [expr {$x + 0.22}] [expr {$y + 0.25}]
    rect li [expr {$x - 0.08}] $y [expr {$x + 0.25}] [expr {$y + 0.17}]
    cut pc $x $y
}

# Paint a poly contact whose li pad grows in y
proc polycontact_tall {x y} {
    rect poly [expr {$x - 0.05}] [expr {$y - 0.08}] [expr {$x + 0.22}] [expr {$y + 0.25}]
    rect li $x [expr {$y - 0.08}] [expr {$x + 0.17}] [expr {$y + 0.25}]
    cut pc $x $y
}

# Paint a diffusion contact with its li pad (0.08 in y)
proc diffcontact {layer x y} {
    rect li $x [expr {$y - 0.08}] [expr {$x + 0.17}] [expr {$y + 0.25}]
    cut $layer $x $y
}

# Paint an mcon with its m1 pad (0.03 in x, 0.06 in y)
proc mcon {x y} {
    rect m1 [expr {$x - 0.03}] [expr {$y - 0.06}] [expr {$x + 0.2}] [expr {$y + 0.23}]
    cut mcon $x $y
}

# Paint a via1 stack over an mcon: m1 and m2 pads enclose the 0.15 via
proc via1 {x y} {
    rect m1 [expr {$x - 0.055}] [expr {$y - 0.085}] [expr {$x + 0.205}] [expr {$y + 0.235}]
    rect m2 [expr {$x - 0.055}] [expr {$y - 0.085}] [expr {$x + 0.205}] [expr {$y + 0.235}]
    # Magic draws via1 with its 0.055 um enclosure
    rect via1 [expr {$x - 0.055}] [expr {$y - 0.055}] [expr {$x + 0.205}] [expr {$y + 0.205}]
}

# Stage geometry (x, cell coordinates; y = 0 is the pair's cb axis)
set x_a 0.15
set x_vss_left [expr {$x_a + $diff_cut}]
set x_prev [expr {$x_vss_left + $cut + $gate_cut}]
set x_s [expr {$x_prev + $l_enable + $gate_cut}]
set x_sl [expr {$x_prev + $l_enable + $lvt_gap}]
set x_d [expr {$x_sl + $l_compare + 0.33}]
set x_x [expr {$x_d + $l_compare + 0.08}]
set x_db [expr {$x_x + $cut + 0.08}]
set x_slb [expr {$x_db + $l_compare + 0.33}]
set x_s2 [expr {$x_slb + $l_compare + $gate_cut}]
set x_a_end [expr {$x_s2 + $cut + $diff_cut}]
set x_b [expr {$x_a_end + 0.27}]
set x_vss_right [expr {$x_b + $diff_cut}]
set x_cb [expr {$x_vss_right + $cut + $gate_cut}]
set x_next [expr {$x_cb + $l_reset + $gate_cut}]
set x_b_end [expr {$x_next + $cut + $diff_cut}]
set cell_width [expr {$x_b_end + 0.135}]

# Stage geometry (y)
set y_strip_top 1.08
set y_strip_cut 0.785
set y_level_a 1.27
set y_level_b 1.61
set y_restore 2.00
set y_pu_gate 2.135
set y_pu_rail 2.61
# Keep pu at minimum width and the vdd rail high, 0.345 um apart, which cuts
# pu's coupling to vdd by a quarter
set pu_width 0.14
set y_vdd_rail 3.095
set y_vss_rail 0.355
set y_well_bottom 1.45
# Keep the reset nMOS low, 0.27 um over the axis tap, so that its cb gate
# crosses little field
set y_reset_bottom 0.395

# Contact the narrow pu rail through an mcon on its own pad
proc pu_contact {x} {
    global y_pu_rail pu_width
    set y [expr {$y_pu_rail + $pu_width / 2.0 - 0.085}]
    rect m1 [expr {$x - 0.06}] [expr {$y - 0.03}] [expr {$x + 0.23}] [expr {$y + 0.2}]
    cut mcon $x $y
}

# Centre a poly contact on a gate
proc gate_contact {x l} { return [expr {$x + $l / 2.0 - 0.085}] }

# Lift cb from a via2 to m4: an m3 pad of minimum area and a via3 on it
# The m4 wire keeps cb off the m2 columns, which m3 coupled to strongly.
proc cb_via3 {x} {
    rect m3 [expr {$x - 0.19}] -0.32 [expr {$x + 0.19}] 0.32
    rect via3 [expr {$x - 0.16}] -0.16 [expr {$x + 0.16}] 0.16
}

# Draw the stage: compare pair, chain stage and reset, with rails
proc draw_stage {} {
    global x_a x_vss_left x_prev x_s x_sl x_d x_x x_db x_slb x_s2 x_a_end x_b x_vss_right x_cb x_next x_b_end
    global cell_width y_strip_top y_strip_cut y_level_a y_level_b y_restore y_pu_gate y_pu_rail pu_width y_vdd_rail
    global y_vss_rail y_well_bottom y_reset_bottom
    global l_compare w_compare l_enable w_enable l_restore w_restore l_chain_pullup w_chain_pullup l_reset w_reset
    set top $y_strip_top
    set bottom [expr {$top - $w_compare}]
    set ep_bottom [expr {$top - $w_enable}]

    # Lay the enable and compare diffusion
    rect ndiff $x_a $ep_bottom [expr {$x_s + 0.17 + 0.06}] $top
    rect ndiff $x_a $bottom $x_a_end $top
    rect nfet $x_prev $ep_bottom [expr {$x_prev + $l_enable}] $top
    foreach x [list $x_sl $x_d $x_db $x_slb] {
        rect nfetlvt $x $bottom [expr {$x + $l_compare}] $top
    }
    # Lay the reset diffusion
    set reset_top [expr {$y_reset_bottom + $w_reset}]
    set y_reset_cut [expr {$y_reset_bottom + $w_reset / 2.0 - 0.085}]
    rect ndiff $x_b $y_reset_bottom $x_b_end $reset_top
    rect nfet $x_cb $y_reset_bottom [expr {$x_cb + $l_reset}] $reset_top

    # Contact the nMOS sources and drains
    foreach x [list $x_vss_left $x_s $x_x $x_s2] {
        diffcontact ndc $x $y_strip_cut
    }
    diffcontact ndc $x_vss_right $y_reset_cut
    diffcontact ndc $x_next $y_reset_cut
    diffcontact ndc $x_vss_left [expr {$ep_bottom + 0.06}]
    diffcontact ndc $x_s [expr {$ep_bottom + 0.06}]

    # Draw the rails: vss, pu, vdd (cb runs on m4, away from the m1 rails)
    rect m1 0 $y_vss_rail $cell_width [expr {$y_vss_rail + 0.23}]
    rect m1 0 $y_pu_rail $cell_width [expr {$y_pu_rail + $pu_width}]
    rect m1 0 $y_vdd_rail $cell_width [expr {$y_vdd_rail + 0.23}]

    # Tie the enable and reset sources to vss
    set y_tie [expr {$y_vss_rail + 0.03}]
    rect li $x_vss_left 0.3 [expr {$x_vss_left + 0.17}] [expr {$y_strip_cut + 0.25}]
    cut mcon $x_vss_left $y_tie
    rect li $x_vss_right 0.3 [expr {$x_vss_right + 0.17}] [expr {$y_reset_cut + 0.25}]
    cut mcon $x_vss_right $y_tie

    # Tap the substrate on the axis, shared with the mirrored row, so that no
    # stage nMOS lies beyond the latch-up distance behind the n-well band
    set x_ptap [expr {$x_vss_right - 0.235}]
    rect psd [expr {$x_ptap - 0.12}] -0.125 [expr {$x_ptap + 0.29}] 0.125
    rect li [expr {$x_ptap - 0.08}] -0.085 [expr {$x_vss_right + 0.17}] 0.085
    cut psc $x_ptap -0.085
    rect li $x_vss_right -0.085 [expr {$x_vss_right + 0.17}] 0.3

    # Join both compare sources below the strip (s)
    rect li $x_s 0.3 [expr {$x_s2 + 0.17}] 0.47
    rect li $x_s 0.3 [expr {$x_s + 0.17}] [expr {$y_strip_cut + 0.25}]
    rect li $x_s2 0.3 [expr {$x_s2 + 0.17}] [expr {$y_strip_cut + 0.25}]

    # Contact cb on the axis, shared with the mirrored row
    set x_cb_contact [expr {$x_next}]
    rect poly $x_cb 0 [expr {$x_cb + $l_reset}] $y_reset_bottom
    rect poly $x_cb -0.165 [expr {$x_cb_contact + 0.22}] 0.165
    rect li $x_cb_contact -0.165 [expr {$x_cb_contact + 0.17}] 0.165
    cut pc $x_cb_contact -0.085
    cut mcon $x_cb_contact -0.085
    # Lift cb to the m4 wire on the axis: mcon, via1, via2 and via3 stacked
    set x_stack [expr {$x_cb_contact + 0.085}]
    rect m1 [expr {$x_stack - 0.16}] -0.13 [expr {$x_stack + 0.16}] 0.13
    rect m2 [expr {$x_stack - 0.185}] -0.14 [expr {$x_stack + 0.185}] 0.14
    rect via1 [expr {$x_stack - 0.13}] -0.13 [expr {$x_stack + 0.13}] 0.13
    rect via2 [expr {$x_stack - 0.14}] -0.14 [expr {$x_stack + 0.14}] 0.14
    cb_via3 $x_stack
    rect m4 0 -0.165 $cell_width 0.165
    rect poly $x_cb $reset_top [expr {$x_cb + $l_reset}] [expr {$reset_top + 0.13}]

    # Extend the compare gates to their contacts
    rect poly $x_prev [expr {$ep_bottom - 0.13}] [expr {$x_prev + $l_enable}] $ep_bottom
    foreach x [list $x_sl $x_d $x_db $x_slb] {
        rect poly $x [expr {$bottom - 0.13}] [expr {$x + $l_compare}] $bottom
    }
    rect poly $x_sl $top [expr {$x_sl + $l_compare}] $y_level_b
    rect poly $x_d $top [expr {$x_d + $l_compare}] $y_level_a
    rect poly $x_slb $top [expr {$x_slb + $l_compare}] $y_level_a
    polycontact [gate_contact $x_prev $l_enable] $y_level_a
    polycontact [gate_contact $x_sl $l_compare] $y_level_b
    polycontact [gate_contact $x_d $l_compare] $y_level_a
    polycontact [gate_contact $x_slb $l_compare] $y_level_a

    # Run prev from the left edge and next to the right edge (level A li)
    rect li 0 $y_level_a [gate_contact $x_prev $l_enable] [expr {$y_level_a + 0.17}]
    rect li $x_next $y_level_a $cell_width [expr {$y_level_a + 0.17}]

    # Draw the restore pMOS over the enable nMOS on the prev poly
    set restore_top [expr {$y_restore + $w_restore}]
    rect pdiff $x_a $y_restore [expr {$x_s + 0.17 + 0.06}] $restore_top
    rect pfethvt $x_prev $y_restore [expr {$x_prev + $l_restore}] $restore_top
    rect poly $x_prev $top [expr {$x_prev + $l_restore}] $y_restore
    rect poly $x_prev $restore_top [expr {$x_prev + $l_restore}] [expr {$restore_top + 0.13}]
    set y_restore_cut [expr {$y_restore + $w_restore / 2.0 - 0.085}]
    diffcontact pdc $x_vss_left $y_restore_cut
    diffcontact pdc $x_s $y_restore_cut

    # Draw the chain pull-up with a horizontal gate above the reset nMOS
    set pu_right $x_b_end
    set pu_left [expr {$pu_right - $w_chain_pullup}]
    set y_next_cut [expr {$y_pu_gate - 0.055 - 0.17}]
    set pu_gate_top [expr {$y_pu_gate + $l_chain_pullup}]
    set y_source_cut [expr {$pu_gate_top + 0.055}]
    rect pdiff $pu_left [expr {$y_next_cut - 0.06}] $pu_right [expr {$y_source_cut + 0.23}]
    rect pfet $pu_left $y_pu_gate $pu_right $pu_gate_top
    rect poly [expr {$pu_right}] $y_pu_gate [expr {$pu_right + 0.13}] $pu_gate_top
    set x_pu_contact [expr {$pu_left - 0.235 - 0.17}]
    rect poly [expr {$x_pu_contact + 0.17}] $y_pu_gate $pu_left $pu_gate_top
    set y_pu_contact [expr {$y_pu_gate + $l_chain_pullup / 2.0 - 0.085}]
    polycontact $x_pu_contact $y_pu_contact
    diffcontact pdc $x_next $y_next_cut
    set x_source [expr {$pu_left + 0.095}]
    diffcontact pdc $x_source $y_source_cut

    # Join next: reset drain, pull-up drain and the level-A run
    rect li $x_next $y_reset_cut [expr {$x_next + 0.17}] [expr {$y_next_cut + 0.17}]
    # Tie the pull-up source to pu
    rect li $x_source $y_source_cut [expr {$x_source + 0.17}] [expr {$y_pu_rail + 0.23}]
    pu_contact $x_source
    # Tie the restore source to vdd
    rect li $x_vss_left $y_restore_cut [expr {$x_vss_left + 0.17}] [expr {$y_vdd_rail + 0.23}]
    cut mcon $x_vss_left [expr {$y_vdd_rail + 0.03}]

    # Join x: compare drain, restore drain and pull-up gate on m1
    # The route is minimum width between its contact pads, and its bar runs
    # along the pads' lower edge, away from pu and 0.12 um shorter.
    mcon $x_x $y_strip_cut
    mcon $x_s $y_restore_cut
    mcon $x_pu_contact $y_pu_contact
    set y_bar [expr {$y_restore_cut - 0.06}]
    rect m1 [expr {$x_x + 0.015}] $y_strip_cut [expr {$x_x + 0.155}] [expr {$y_bar + 0.14}]
    rect m1 $x_s $y_bar [expr {$x_pu_contact + 0.17}] [expr {$y_bar + 0.14}]

    # Tap the n-well under the vdd rail
    set x_tap 0.72
    rect nsd [expr {$x_tap - 0.12}] [expr {$y_vdd_rail - 0.01}] [expr {$x_tap + 0.29}] [expr {$y_vdd_rail + 0.24}]
    diffcontact nsc $x_tap [expr {$y_vdd_rail + 0.03}]
    cut mcon $x_tap [expr {$y_vdd_rail + 0.03}]
}

# Storage geometry (x): the d column sits over the compare d contact
set x_st_d [gate_contact $x_d $l_compare]
set x_st_bl [expr {$x_st_d - 0.055 - $l_access - 0.055 - $cut}]
set x_st_al [expr {$x_st_bl + $cut + $gate_cut}]
set x_st_nl [expr {$x_st_d + $cut + $gate_cut}]
set x_st_vss [expr {$x_st_nl + $l_pulldown + $gate_cut}]
set x_st_nr [expr {$x_st_vss + $cut + $gate_cut}]
set x_st_db [expr {$x_st_nr + $l_pulldown + $gate_cut}]
set x_st_ar [expr {$x_st_db + $cut + $gate_cut}]
set x_st_blb [expr {$x_st_ar + $l_access + $gate_cut}]

# Storage geometry (y)
set y_st_p 3.40
set y_st_track2 4.06
set y_st_track1 4.49
set y_st_n 4.85
set y_wl_contact 5.475
set y_wl_rail 5.445
set y_well_top 4.25
set cell_height 5.93
# Run the ternary cell's zero between the pull-up source's li (top 2.84) and
# the latches' pMOS contacts (3.445)
set y_zero_run 3.05

# Column x positions (m2 centres)
# Keep the bitlines 0.7 um or more from the search lines, which switch every search;
# closer to the cb stack they would load cb instead.
set x_col_bl 0.2
set x_col_sl [expr {$x_sl + $l_compare / 2.0}]
set x_col_slb [expr {$x_slb + $l_compare / 2.0}]
set x_col_blb 3.25

# Draw the storage latch with access devices and its rails
# compare: binary takes d to MD1 and db to MD0; one takes d to MD1 alone; zero
# takes d to MD0 from a latch placed at origin_x. The rails run rail_width.
proc draw_storage {{compare binary} {rail_width ""}} {
    global x_st_d x_st_bl x_st_al x_st_nl x_st_vss x_st_nr x_st_db x_st_ar x_st_blb
    global y_st_p y_st_track1 y_st_track2 y_st_n y_wl_contact y_wl_rail cell_height cell_width
    global l_access l_pulldown l_pullup w_storage x_col_bl x_col_blb y_vdd_rail y_level_b x_db l_compare
    global origin_x y_zero_run
    if {$rail_width eq ""} { set rail_width $cell_width }
    set n_top [expr {$y_st_n + $w_storage}]
    set p_top [expr {$y_st_p + $w_storage}]
    set y_n_cut [expr {$y_st_n + $w_storage / 2.0 - 0.085}]
    set y_p_cut [expr {$y_st_p + $w_storage / 2.0 - 0.085}]
    set x_gate_left [expr {$x_st_nl + $l_pulldown / 2.0}]
    set x_gate_right [expr {$x_st_nr + $l_pulldown / 2.0}]
    set x_pl [expr {$x_gate_left - $l_pullup / 2.0}]
    set x_pr [expr {$x_gate_right - $l_pullup / 2.0}]

    # Lay the nMOS strip: bl, access, d, pull-down, vss, pull-down, db, access, blb
    rect ndiff [expr {$x_st_bl - 0.06}] $y_st_n [expr {$x_st_blb + 0.23}] $n_top
    rect nfet $x_st_al $y_st_n [expr {$x_st_al + $l_access}] $n_top
    rect nfet $x_st_nl $y_st_n [expr {$x_st_nl + $l_pulldown}] $n_top
    rect nfet $x_st_nr $y_st_n [expr {$x_st_nr + $l_pulldown}] $n_top
    rect nfet $x_st_ar $y_st_n [expr {$x_st_ar + $l_access}] $n_top
    foreach x [list $x_st_bl $x_st_d $x_st_vss $x_st_db $x_st_blb] {
        diffcontact ndc $x $y_n_cut
    }

    # Lay the pMOS strip: d, pull-up, vdd, pull-up, db
    rect pdiff [expr {$x_st_d - 0.06}] $y_st_p [expr {$x_st_db + 0.23}] $p_top
    rect pfethvt $x_pl $y_st_p [expr {$x_pl + $l_pullup}] $p_top
    rect pfethvt $x_pr $y_st_p [expr {$x_pr + $l_pullup}] $p_top
    foreach x [list $x_st_d $x_st_vss $x_st_db] {
        diffcontact pdc $x $y_p_cut
    }

    # Run the two inverter gates through the middle band
    set pad_bottom [expr {$y_st_track1 - 0.08}]
    rect poly $x_pl [expr {$y_st_p - 0.13}] [expr {$x_pl + $l_pullup}] $y_st_p
    rect poly $x_pl $p_top [expr {$x_pl + $l_pullup}] [expr {$y_st_track2}]
    rect poly $x_st_nl [expr {$y_st_track2}] [expr {$x_st_nl + $l_pulldown}] $y_st_n
    rect poly $x_st_nl $n_top [expr {$x_st_nl + $l_pulldown}] [expr {$n_top + 0.13}]
    rect poly $x_pr [expr {$y_st_p - 0.13}] [expr {$x_pr + $l_pullup}] $y_st_p
    rect poly $x_pr $p_top [expr {$x_pr + $l_pullup}] $pad_bottom
    rect poly $x_st_nr $pad_bottom [expr {$x_st_nr + $l_pulldown}] $y_st_n
    rect poly $x_st_nr $n_top [expr {$x_st_nr + $l_pulldown}] [expr {$n_top + 0.13}]

    # Cross-couple: d to the right gate (track 1), db to the left gate (track 2)
    set x_pc_right [expr {$x_gate_right - 0.085}]
    set x_pc_left [expr {$x_gate_left - 0.085}]
    polycontact $x_pc_right $y_st_track1
    polycontact $x_pc_left $y_st_track2
    rect li $x_st_d $y_st_track1 $x_pc_right [expr {$y_st_track1 + 0.17}]
    rect li $x_pc_left $y_st_track2 [expr {$x_st_db + 0.17}] [expr {$y_st_track2 + 0.17}]
    cut mcon $x_st_d $y_st_track1
    cut mcon $x_st_db $y_st_track2
    foreach x [list $x_st_d $x_st_db] {
        rect m1 [expr {$x - 0.03}] [expr {$y_p_cut - 0.06}] [expr {$x + 0.2}] [expr {$y_n_cut + 0.23}]
        cut mcon $x $y_p_cut
        cut mcon $x $y_n_cut
    }

    # Tie the pull-up sources to vdd and the pull-down sources to vss
    rect li $x_st_vss [expr {$y_vdd_rail + 0.03}] [expr {$x_st_vss + 0.17}] $y_p_cut
    cut mcon $x_st_vss [expr {$y_vdd_rail + 0.03}]
    rect li $x_st_vss $y_n_cut [expr {$x_st_vss + 0.17}] [expr {$cell_height + 0.165}]

    # Draw the wl rail and contact both access gates
    rect m1 0 $y_wl_rail $rail_width [expr {$y_wl_rail + 0.23}]
    foreach x [list $x_st_al $x_st_ar] {
        rect poly $x [expr {$y_st_n - 0.13}] [expr {$x + $l_access}] $y_st_n
        rect poly $x $n_top [expr {$x + $l_access}] $y_wl_contact
        set xc [expr {$x + $l_access / 2.0 - 0.085}]
        polycontact_tall $xc $y_wl_contact
        cut mcon $xc $y_wl_contact
    }

    # Draw the vss rail on the top edge over a substrate tap, shared with the next pair
    rect m1 0 [expr {$cell_height - 0.115}] $rail_width [expr {$cell_height + 0.115}]
    rect psd [expr {$x_st_vss - 0.12}] [expr {$cell_height - 0.125}] [expr {$x_st_vss + 0.29}] [expr {$cell_height + 0.125}]
    cut psc $x_st_vss [expr {$cell_height - 0.085}]
    cut mcon $x_st_vss [expr {$cell_height - 0.085}]

    # Take bl and blb to their m2 columns
    foreach {x column} [list $x_st_bl $x_col_bl $x_st_blb $x_col_blb] {
        set xv [expr {$column - 0.075}]
        set left [expr {min($x, $xv) - 0.055}]
        set right [expr {max($x + 0.17, $xv + 0.15) + 0.055}]
        rect m1 $left [expr {$y_n_cut - 0.06}] $right [expr {$y_n_cut + 0.23}]
        cut mcon $x $y_n_cut
        via1 $xv [expr {$y_n_cut + 0.01}]
    }

    # Take d down to the compare gate (level A) and db down to its gate (level B)
    set y_jog 2.55
    set x_db_contact [gate_contact $x_db $l_compare]
    if {$compare eq "zero"} {
        # Run zero left under the first latch, then down the jog that the binary cell gives db, to MD0's gate
        set x_turn [expr {$x_st_db - $origin_x}]
        set x_gate [expr {$x_db_contact - $origin_x}]
        set y_run_top [expr {$y_zero_run + 0.17}]
        rect li $x_st_d $y_zero_run [expr {$x_st_d + 0.17}] $y_p_cut
        rect li $x_turn $y_zero_run [expr {$x_st_d + 0.17}] $y_run_top
        rect li $x_turn $y_jog [expr {$x_turn + 0.17}] $y_run_top
        rect li $x_gate $y_jog [expr {$x_turn + 0.17}] [expr {$y_jog + 0.17}]
        rect li $x_gate $y_level_b [expr {$x_gate + 0.17}] [expr {$y_jog + 0.17}]
        return
    }
    rect li $x_st_d [expr {$y_level_b - 0.34}] [expr {$x_st_d + 0.17}] $y_p_cut
    if {$compare eq "binary"} {
        rect li $x_st_db $y_jog [expr {$x_st_db + 0.17}] $y_p_cut
        rect li $x_db_contact $y_jog [expr {$x_st_db + 0.17}] [expr {$y_jog + 0.17}]
        rect li $x_db_contact $y_level_b [expr {$x_db_contact + 0.17}] [expr {$y_jog + 0.17}]
    }
}

# Draw the search-line columns and their contacts to the compare gates
proc draw_columns {} {
    global x_col_bl x_col_sl x_col_slb x_col_blb cell_height y_level_a y_level_b x_sl x_slb l_compare
    foreach x [list $x_col_bl $x_col_sl $x_col_slb $x_col_blb] {
        rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $cell_height
    }
    set xc [gate_contact $x_sl $l_compare]
    cut mcon $xc $y_level_b
    via1 [expr {$x_col_sl - 0.075}] [expr {$y_level_b + 0.01}]
    set xc [gate_contact $x_slb $l_compare]
    cut mcon $xc $y_level_a
    via1 [expr {$x_col_slb - 0.075}] [expr {$y_level_a + 0.01}]
}

# Draw the ternary cells instead: a second latch beside the first, one binary
# cell width to the right, and the cell 3.5 um wider than the binary one
# Keep the replica's timer line 2.0 um above the pair's cb axis, and its n-well 0.18 um past the vdd rail's
# n-tap
set y_tl 2.0
set replica_well_top [expr {$y_vdd_rail + 0.24 + 0.18}]

# Start a replica stage from the shared stage, with the d gate tied to vdd
proc start_replica {name} {
    global x_d l_compare y_level_a y_vdd_rail
    cellname create $name
    edit $name
    load $name
    draw_stage
    set x_contact [gate_contact $x_d $l_compare]
    rect li $x_contact $y_level_a [expr {$x_contact + 0.17}] [expr {$y_vdd_rail + 0.2}]
    cut mcon $x_contact [expr {$y_vdd_rail + 0.03}]
}

# Take a search-line gate up its m2 column to the tl wire
proc gate_to_tl {x_gate x_col y_level} {
    global l_compare y_tl
    cut mcon [gate_contact $x_gate $l_compare] $y_level
    via1 [expr {$x_col - 0.075}] [expr {$y_level + 0.01}]
    rect m2 [expr {$x_col - 0.07}] [expr {$y_level + 0.1}] [expr {$x_col + 0.07}] $y_tl
}

# Finish a replica stage: the tl wire, the n-well over the vdd rail's n-tap, its ports
proc finish_replica {name} {
    global y_tl cell_width replica_well_top y_well_bottom
    rect m2 0 $y_tl $cell_width [expr {$y_tl + 0.14}]
    rect nwell -0.1 $y_well_bottom [expr {$cell_width + 0.1}] $replica_well_top
    port tl m2 0.2 [expr {$y_tl + 0.07}]
    label_stage_ports
    save $name
}

if {$ternary} {
    set zero_offset $cell_width
    set cell_width [expr {$zero_offset + 3.5}]

    # Draw pfcam_ternary_cell: latch one (bl1, blb1) over the stage, latch zero (bl0, blb0) beside it
    cellname rename (UNNAMED) pfcam_ternary_cell
    draw_stage
    draw_storage one
    draw_columns
    set origin_x $zero_offset
    draw_storage zero [expr {$cell_width - $zero_offset}]
    # Run the zero pair's columns
    foreach x [list $x_col_bl $x_col_blb] {
        rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $cell_height
    }
    # Tap the n-well under the vdd rail beside latch zero
    set x_tap 3.05
    rect nsd [expr {$x_tap - 0.12}] [expr {$y_vdd_rail - 0.01}] [expr {$x_tap + 0.29}] [expr {$y_vdd_rail + 0.24}]
    diffcontact nsc $x_tap [expr {$y_vdd_rail + 0.03}]
    cut mcon $x_tap [expr {$y_vdd_rail + 0.03}]
    port bl0 m2 $x_col_bl 2.0
    port blb0 m2 $x_col_blb 2.0
    set origin_x 0.0
    # Add MD0's gate contact (zero) and the n-well
    polycontact [gate_contact $x_db $l_compare] $y_level_b
    rect poly $x_db $y_strip_top [expr {$x_db + $l_compare}] $y_level_b
    rect nwell -0.1 $y_well_bottom [expr {$cell_width + 0.1}] $y_well_top
    # Label the cell ports
    port bl1 m2 $x_col_bl 2.0
    port blb1 m2 $x_col_blb 2.0
    port sl m2 $x_col_sl 0.6
    port slb m2 $x_col_slb 0.6
    port wl m1 0.2 [expr {$y_wl_rail + 0.115}]
    label_stage_ports
    save pfcam_ternary_cell

    # Draw pfcam_ternary_replica from the same stage: MD1 and MD0 on vdd, MS1 and MS0 on tl
    start_replica pfcam_ternary_replica
    # Tie the db gate to vdd from a contact at level B
    set x_contact [gate_contact $x_db $l_compare]
    rect poly $x_db $y_strip_top [expr {$x_db + $l_compare}] $y_level_b
    polycontact $x_contact $y_level_b
    rect li $x_contact $y_level_b [expr {$x_contact + 0.17}] [expr {$y_vdd_rail + 0.2}]
    cut mcon $x_contact [expr {$y_vdd_rail + 0.03}]
    # Take sl and slb up to the tl wire above their contacts
    gate_to_tl $x_sl $x_col_sl $y_level_b
    gate_to_tl $x_slb $x_col_slb $y_level_a
    finish_replica pfcam_ternary_replica

    # Name the array's views and its column ports (the zero pair's as blzero<column>)
    set array_name pulkey_ternary_array
    set word_cell pfcam_ternary_cell
    set replica_cell pfcam_ternary_replica
    set columns [list bl $x_col_bl blb $x_col_blb sl $x_col_sl slb $x_col_slb \
                     blzero [expr {$zero_offset + $x_col_bl}] blbzero [expr {$zero_offset + $x_col_blb}]]
} else {
    # Draw pfcam_cell
    cellname rename (UNNAMED) pfcam_cell
    draw_stage
    draw_storage
    draw_columns
    # Add the db compare contact and the n-well
    polycontact [gate_contact $x_db $l_compare] $y_level_b
    rect poly $x_db $y_strip_top [expr {$x_db + $l_compare}] $y_level_b
    rect nwell -0.1 $y_well_bottom [expr {$cell_width + 0.1}] $y_well_top
    # Label the cell ports
    port bl m2 $x_col_bl 2.0
    port blb m2 $x_col_blb 2.0
    port sl m2 $x_col_sl 0.6
    port slb m2 $x_col_slb 0.6
    port wl m1 0.2 [expr {$y_wl_rail + 0.115}]
    label_stage_ports
    save pfcam_cell

    # Draw pfcam_replica from the same stage: MD1 on vdd, MD0 and MS0 on vss, MS1 on tl
    start_replica pfcam_replica
    # Bridge the db gate to the slb gate
    rect poly $x_db $y_strip_top [expr {$x_db + $l_compare}] [expr {$y_level_a + 0.07}]
    rect poly $x_db [expr {$y_level_a - 0.08}] [expr {$x_slb + $l_compare}] [expr {$y_level_a + 0.07}]
    # Take slb down to a via on the vss rail
    set x_contact [gate_contact $x_slb $l_compare]
    cut mcon $x_contact $y_level_a
    via1 [expr {$x_col_slb - 0.075}] [expr {$y_level_a + 0.01}]
    rect m2 [expr {$x_col_slb - 0.07}] $y_vss_rail [expr {$x_col_slb + 0.07}] [expr {$y_level_a + 0.1}]
    rect m1 [expr {$x_col_slb - 0.16}] [expr {$y_vss_rail - 0.015}] [expr {$x_col_slb + 0.16}] [expr {$y_vss_rail + 0.245}]
    rect m2 [expr {$x_col_slb - 0.16}] [expr {$y_vss_rail - 0.015}] [expr {$x_col_slb + 0.16}] [expr {$y_vss_rail + 0.245}]
    rect via1 [expr {$x_col_slb - 0.13}] [expr {$y_vss_rail - 0.015}] [expr {$x_col_slb + 0.13}] [expr {$y_vss_rail + 0.245}]
    # Take sl up to the tl wire above its contact
    gate_to_tl $x_sl $x_col_sl $y_level_b
    finish_replica pfcam_replica

    # Name the array's views and its column ports
    set array_name pulkey_array
    set word_cell pfcam_cell
    set replica_cell pfcam_replica
    set columns [list bl $x_col_bl blb $x_col_blb sl $x_col_sl slb $x_col_slb]
}

# Spine centres (x) left of the word switches
set x_head -1.9
set x_spine_vss -2.5
set x_spine_vdd -3.1
# Keep the cb spine 0.8 um clear of the vdd spine, which loaded it
set x_spine_cb -4.2

# Draw a word switch at a row's left end, with the row's rails out to the spines
proc draw_row_end {} {
    global l_switch w_switch y_pu_rail pu_width y_vdd_rail y_vss_rail y_level_a y_well_bottom y_well_top
    global x_head x_spine_vss x_spine_vdd x_spine_cb
    # Lay the switch: vdd source, cb gate, pu drain
    set y0 1.85
    set y1 [expr {$y0 + $w_switch}]
    set x_source -1.30
    set x_gate [expr {$x_source + 0.17 + 0.055}]
    set x_drain [expr {$x_gate + $l_switch + 0.055}]
    rect pdiff [expr {$x_source - 0.06}] $y0 [expr {$x_drain + 0.23}] $y1
    rect pfethvt $x_gate $y0 [expr {$x_gate + $l_switch}] $y1
    rect poly $x_gate $y1 [expr {$x_gate + $l_switch}] [expr {$y1 + 0.13}]
    rect poly $x_gate 0.165 [expr {$x_gate + $l_switch}] $y0
    set x_contact [expr {$x_gate + $l_switch / 2.0 - 0.085}]
    rect poly [expr {$x_contact - 0.05}] -0.165 [expr {$x_contact + 0.22}] 0.165
    rect li $x_contact -0.165 [expr {$x_contact + 0.17}] 0.165
    cut pc $x_contact -0.085
    cut mcon $x_contact -0.085
    foreach x [list $x_source $x_drain] {
        for {set y [expr {$y0 + 0.1}]} {$y + 0.17 <= $y1 - 0.06} {set y [expr {$y + 0.34}]} {
            cut pdc $x $y
        }
    }
    rect li $x_drain [expr {$y0 + 0.02}] [expr {$x_drain + 0.17}] [expr {$y_pu_rail + 0.23}]
    pu_contact $x_drain
    rect li $x_source [expr {$y0 + 0.02}] [expr {$x_source + 0.17}] [expr {$y_vdd_rail + 0.23}]
    cut mcon $x_source [expr {$y_vdd_rail + 0.03}]
    rect nwell [expr {$x_source - 0.3}] $y_well_bottom 0 [expr {$y_vdd_rail + 0.45}]
    # Run the rails out to the spines
    rect m1 [expr {$x_drain - 0.1}] $y_pu_rail 0 [expr {$y_pu_rail + $pu_width}]
    rect m1 [expr {$x_spine_cb - 0.16}] -0.115 [expr {$x_contact + 0.23}] 0.115
    rect m4 [expr {$x_spine_cb - 0.2}] -0.165 0 0.165
    rect m1 [expr {$x_spine_vss - 0.16}] $y_vss_rail 0 [expr {$y_vss_rail + 0.23}]
    rect m1 [expr {$x_spine_vdd - 0.16}] $y_vdd_rail 0 [expr {$y_vdd_rail + 0.23}]
    # Drop vias on the spines
    spine_via $x_spine_vss [expr {$y_vss_rail + 0.115}]
    spine_via $x_spine_vdd [expr {$y_vdd_rail + 0.115}]
    # Take the chain head to its spine
    rect li [expr {$x_head - 0.085}] $y_level_a 0 [expr {$y_level_a + 0.17}]
    cut mcon [expr {$x_head - 0.085}] $y_level_a
    spine_via $x_head [expr {$y_level_a + 0.085}]
}

# Tie a row's cb (m1 to the switch, m4 to the cells) to the cb spine
proc cb_spine_via {} {
    global x_spine_cb
    spine_via $x_spine_cb 0
    rect m2 [expr {$x_spine_cb - 0.185}] -0.14 [expr {$x_spine_cb + 0.185}] 0.14
    rect via2 [expr {$x_spine_cb - 0.14}] -0.14 [expr {$x_spine_cb + 0.14}] 0.14
    cb_via3 $x_spine_cb
}

# Drop a via1 on a spine with m1 and m2 pads
proc spine_via {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Take a row's last segment out to a labelled m1 pad
proc draw_row_output {name x_end} {
    global y_level_a
    rect li $x_end $y_level_a [expr {$x_end + 0.4}] [expr {$y_level_a + 0.17}]
    rect m1 [expr {$x_end + 0.17}] [expr {$y_level_a - 0.1}] [expr {$x_end + 0.43}] [expr {$y_level_a + 0.27}]
    cut mcon [expr {$x_end + 0.2}] $y_level_a
    port $name m1 [expr {$x_end + 0.3}] [expr {$y_level_a + 0.085}]
}

# Draw the array: pairs of mirrored rows on a shared cb axis, replica row below
cellname create $array_name
edit $array_name
load $array_name
set pair_pitch [expr {2 * $cell_height}]
set array_width [expr {$bits * $cell_width}]
for {set w 0} {$w < $words} {incr w} {
    set axis [expr {($w / 2) * $pair_pitch}]
    if {$w % 2 == 0} { set orientation v; set flip -1 } else { set orientation 0; set flip 1 }
    set origin_y $axis
    # Place the row's cells
    for {set i 0} {$i < $bits} {incr i} {
        set x [expr {$i * $cell_width}]
        box values [format %.3fum $x] [format %.3fum $axis] [format %.3fum $x] [format %.3fum $axis]
        if {$orientation eq "v"} {
            getcell $word_cell v child 0 0 parent [format %.3fum $x] [format %.3fum $axis]
        } else {
            getcell $word_cell child 0 0 parent [format %.3fum $x] [format %.3fum $axis]
        }
    }
    # Draw the switch, rails and the match output
    draw_row_end
    draw_row_output match$w $array_width
    # Label the wordline on its rail
    rect m1 0 $y_wl_rail 0.4 [expr {$y_wl_rail + 0.23}]
    port wl$w m1 0.2 [expr {$y_wl_rail + 0.115}]
    # Tie the shared edges: cb on the axis, vss on the outer edge
    cb_spine_via
    rect m1 [expr {$x_spine_vss - 0.16}] [expr {$cell_height - 0.115}] 0 [expr {$cell_height + 0.115}]
    spine_via $x_spine_vss $cell_height
}
set origin_y 0.0
set flip 1
set array_top [expr {($words / 2) * $pair_pitch - $cell_height}]
set array_bottom [expr {-$cell_height}]

# Place the replica row below the words
set replica_axis [expr {$array_bottom - 0.8 - $replica_well_top}]
set origin_y $replica_axis
for {set i 0} {$i < $replica_stages} {incr i} {
    set x [expr {$i * $cell_width}]
    getcell $replica_cell child 0 0 parent [format %.3fum $x] [format %.3fum $replica_axis]
}
draw_row_end
cb_spine_via
set replica_end [expr {$replica_stages * $cell_width}]
draw_row_output done $replica_end
rect m2 $replica_end $y_tl [expr {$replica_end + 0.4}] [expr {$y_tl + 0.14}]
port tl m2 [expr {$replica_end + 0.3}] [expr {$y_tl + 0.07}]
set origin_y 0.0

# Draw the spines
set spine_bottom [expr {$replica_axis - 0.3}]
set spine_top [expr {$array_top + 0.3}]
foreach x [list $x_head $x_spine_vss $x_spine_vdd $x_spine_cb] {
    rect m2 [expr {$x - 0.15}] $spine_bottom [expr {$x + 0.15}] $spine_top
}
port head m2 $x_head [expr {$spine_top - 0.15}]
port vss m2 $x_spine_vss [expr {$spine_top - 0.15}]
port vdd m2 $x_spine_vdd [expr {$spine_top - 0.15}]
port cb m2 $x_spine_cb [expr {$spine_top - 0.15}]

# Label the columns at the top edge
for {set i 0} {$i < $bits} {incr i} {
    set x0 [expr {$i * $cell_width}]
    foreach {name x} $columns {
        set xc [expr {$x0 + $x}]
        rect m2 [expr {$xc - 0.07}] [expr {$array_top - 0.4}] [expr {$xc + 0.07}] $array_top
        port $name$i m2 $xc [expr {$array_top - 0.2}]
    }
}

# Write the views
save $array_name
gds write $array_name.gds
puts "$array_name: cell [format %.3f $cell_width] x [format %.3f $cell_height] um, array [format %.3f [expr {$array_width - $x_spine_cb + 0.15}]] x [format %.3f [expr {$array_top - $spine_bottom}]] um"

# Leave Magic unless a caller keeps it open
if {![info exists keep_open]} { quit -noprompt }
