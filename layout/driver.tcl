# =============================================================================
# driver.tcl  Layout of one word-line driver row
# =============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/driver.tcl
# Each device is one kit generator cell with its own guard ring. Gates leave
# upwards and diffusions downwards on metal 2 to metal 3 tracks in the channel
# beside each row, and nets that span channels meet on metal 4 spines at the
# right, where the ports are labelled. The MIM capacitors stand right of the
# spines.

set out_dir build/layout
file mkdir $out_dir
cd $out_dir

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# name  generator  row  finger width  l  body  gate of each finger
# net of each diffusion strip (finger k lies between strips k and k+1)
# Pairs are split into ABBA fingers, so each device has a finger in both
# orientations and both share one centroid. The two mirrors are unit fingers
# interdigitated between dummies.

set devices {
    pos_logic_p    pfet_01v8      logic  1    0.5  VDD
        {pos_work_b park_pos strobe en_pos}
        {pos_work VDD pos_pmid pos_work_b pos_pmid}
    pos_logic_n    nfet_01v8      logic  0.65 0.5  HVGND
        {en_pos strobe park_pos pos_work_b}
        {HVGND pos_nmid pos_work_b HVGND pos_work}
    pos_input      nfet_g5v0d10v5 logic  2    0.5  HVGND
        {QP pos_work pos_work_b pos_work_b pos_work QP}
        {pos_q1 pos_q3 HVGND pos_q2 HVGND pos_q3 pos_q1}
    pos_park_n     nfet_g5v0d10v5 logic  0.5  0.5  HVGND
        {park_pos}
        {QP HVGND}
    neg_logic_p    pfet_01v8      logic  2    0.5  VDD
        {neg_workb park_neg strobe en_neg}
        {neg_work VDD neg_pa neg_workb neg_pa}
    neg_logic_n    nfet_01v8      logic  1    0.5  HVGND
        {neg_workb en_neg strobe}
        {neg_work HVGND neg_na neg_workb}
    neg_park_n     nfet_01v8      logic  0.5  0.5  HVGND
        {park_neg}
        {neg_workb HVGND}
    neg_input      pfet_g5v0d10v5 logic  4    0.5  VDD
        {neg_workb neg_work neg_work neg_workb}
        {neg_dset VDD neg_dreset VDD neg_dset}

    pos_mirror     pfet_g5v0d10v5 high   2    0.5  VPP
        {VPP pos_q1 pos_q1 pos_q1 pos_q1 pos_q1 pos_q1 VPP}
        {VPP VPP pos_q2 VPP pos_q1 VPP pos_q2 VPP VPP}
    pos_keeper     pfet_g5v0d10v5 high   0.5  2    VPP
        {QP pos_q2}
        {pos_q2 VPP pos_q1}
    pos_out_p      pfet_g5v0d10v5 high   6    0.5  VPP
        {pos_q2}
        {QP VPP}
    pos_out_n      nfet_g5v0d10v5 high   6    0.5  HVGND
        {pos_q2}
        {QP HVGND}
    out_mnw        nfet_g5v0d10v5 high   5    0.5  HVGND
        {QP QP QP QP}
        {out_x HVGND out_x HVGND out_x}
    neg_latch_p    pfet_g5v0d10v5 high   1    0.5  HVGND
        {neg_latchb neg_latch neg_latch neg_latchb}
        {neg_latch HVGND neg_latchb HVGND neg_latch}
    neg_out_p      pfet_g5v0d10v5 high   6    0.5  HVGND
        {neg_latch neg_latch}
        {QN HVGND QN}
    out_mpw        pfet_g5v0d10v5 high   5    0.5  VTOP
        {QP QP QP QP QP QP}
        {WL VTOP WL VTOP WL VTOP WL}
    out_mpe        pfet_g5v0d10v5 high   5    0.5  VTOP
        {QN VISO VISO QN QN VISO VISO QN QN VISO VISO QN QN VISO VISO QN}
        {HVGND out_y WL out_y HVGND out_y WL out_y HVGND out_y WL out_y HVGND out_y WL out_y HVGND}

    neg_cascode_b  nfet_g5v0d10v5 well   4    0.5  VNN
        {VMID}
        {neg_dset neg_set}
    neg_cascode_c  nfet_g5v0d10v5 well   4    0.5  VNN
        {VMID}
        {neg_dreset neg_reset}
    neg_mirror     nfet_g5v0d10v5 well   1    0.5  VNN
        {VNN neg_diode neg_diode neg_diode neg_set neg_set neg_diode VNN}
        {VNN VNN neg_set VNN neg_diode neg_reset neg_diode VNN VNN}
    neg_keeper     nfet_g5v0d10v5 well   0.5  4    VNN
        {neg_reset neg_set}
        {neg_set VNN neg_reset}
    neg_latch_n    nfet_g5v0d10v5 well   3    0.5  VNN
        {neg_set neg_reset neg_reset neg_set}
        {neg_latch VNN neg_latchb VNN neg_latch}
    neg_out_n      nfet_g5v0d10v5 well   6    0.5  VNN
        {neg_latch}
        {QN VNN}
    out_mne        nfet_g5v0d10v5 well   5    0.5  VBOT
        {VISO QN QN VISO VISO QN QN VISO}
        {out_x WL VBOT WL out_x WL VBOT WL out_x}
}

# Devices of the VBOT p-well, right of the divider in the deep n-well
set vbot_devices {out_mne}

# MIM capacitors right of the spines
# name  top plate  bottom plate  w  l  row  offset from the row centre
set capacitors {
    neg_cap        QN          VNN   10  10  high    0.0
    neg_latch_cap  neg_latchb  VNN    5   5  well    3.0
    pos_q2_cap     pos_q2      VPP    4   4  well   -3.5
    pos_out_cap    QP          VPP    4   4  logic   0.0
}

# Ports in the order of the schematic, then the probed outputs
set ports {strobe en_pos park_pos en_neg park_neg VDD VPP VNN VMID HVGND
           VTOP VBOT VISO WL}
set probes {QP QN}

# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

set grid          0.005
set device_gap    4.0
set well_margin   1.0
set track_pitch   1.0
set track_width   0.4
set channel_clear 1.2
set spine_pitch   1.2
set spine_width   0.4
set iso_clear     3.2
set divider_width 2.0
set ring_outside  0.55
set ring_tap      0.03

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw_rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc centred {layer x y width height} {
    draw_rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via1 with its metal 1 stretched vertically, so that it stays inside the
# gate contact pads and the diffusion strips
proc via1_at {x y} {
    centred via1  $x $y 0.26 0.26
    centred metal1 $x $y 0.26 0.36
    centred metal2 $x $y 0.26 0.36
}

proc via2_at {x y} {
    centred via2   $x $y 0.28 0.28
    centred metal2 $x $y 0.28 0.38
    centred metal3 $x $y 0.38 0.33
}

proc via3_at {x y} {
    centred via3   $x $y 0.32 0.32
    centred metal3 $x $y 0.38 0.38
    centred metal4 $x $y 0.38 0.38
}

# -----------------------------------------------------------------------------
# Device cells from the kit generators
# -----------------------------------------------------------------------------

set um_per_unit [cif scale out]
array set info {}

foreach {name generator row width length body gates strips} $devices {
    set fingers [llength $gates]
    if {[llength $strips] != $fingers + 1} {
        error "$name: $fingers fingers need [expr {$fingers + 1}] strips"
    }
    set parameters [dict merge [sky130::sky130_fd_pr__${generator}_defaults] \
        [list w $width l $length nf $fingers m 1 guard 1 topc 1 botc 1]]

    set cell drv_$name
    cellname create $cell
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${generator}_draw $parameters
    set ring {}
    foreach value [property FIXED_BBOX] {
        lappend ring [expr {$value * $um_per_unit}]
    }
    save $cell

    if {[string match pfet* $generator]} {
        set poly_contact 0.32
    } else {
        set poly_contact 0.275
    }
    set info($name) [dict create row $row width $width length $length \
        body $body gates $gates strips $strips cell $cell \
        ring_x [lindex $ring 2] ring_y [lindex $ring 3] \
        pitch [expr {$length + 0.29}] \
        gate_y [expr {$width / 2.0 + $poly_contact}]]
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

set rows {logic high well}
foreach row $rows {
    set members($row) {}
}
foreach {name generator row width length body gates strips} $devices {
    lappend members($row) $name
}

# Left to right along each row, the VBOT p-well after a divider
foreach row $rows {
    set x 0.0
    set half_height 0.0
    foreach name $members($row) {
        set ring_x [dict get $info($name) ring_x]
        if {$name in $vbot_devices} {
            set x [expr {$x + 2 * $iso_clear + $divider_width - $device_gap}]
            set divider_x [expr {$x - $iso_clear - $divider_width / 2.0}]
        }
        set x [expr {$x + $ring_x}]
        dict set info($name) x [on_grid $x]
        set x [expr {$x + $ring_x + $device_gap}]
        set ring_y [dict get $info($name) ring_y]
        if {$ring_y > $half_height} {set half_height $ring_y}
    }
    set row_width($row) [expr {$x - $device_gap}]
    set row_half($row) [expr {$half_height + $well_margin}]
}
set row_half(well) [expr {$row_half(well) + $iso_clear + $ring_outside}]

# Pins: up for gates, down for diffusions and the body tap
proc add_pin {channel net x y} {
    global pins
    lappend pins($channel) [list $net $x $y]
}

foreach row $rows {
    set pins($row.up) {}
    set pins($row.down) {}
}

foreach name [array names info] {
    set device $info($name)
    set row [dict get $device row]
    set x [dict get $device x]
    set pitch [dict get $device pitch]
    set gates [dict get $device gates]
    set fingers [llength $gates]
    for {set k 0} {$k < $fingers} {incr k} {
        dict lappend info($name) gate_x \
            [on_grid [expr {$x + ($k - $fingers / 2.0 + 0.5) * $pitch}]]
    }
    for {set k 0} {$k <= $fingers} {incr k} {
        dict lappend info($name) strip_x \
            [on_grid [expr {$x + ($k - $fingers / 2.0) * $pitch}]]
    }
}

# Tracks of one channel, one a net, counted outwards from the row
proc channel_nets {channel} {
    global pins
    set nets {}
    foreach pin $pins($channel) {
        set net [lindex $pin 0]
        if {$net ni $nets} {lappend nets $net}
    }
    return [lsort $nets]
}

# Pins are collected per channel before the rows are stacked, so they carry
# offsets from the row centre that are resolved below.
foreach name [array names info] {
    set device $info($name)
    set row [dict get $device row]
    foreach net [dict get $device gates] gx [dict get $device gate_x] {
        add_pin $row.up $net $gx [dict get $device gate_y]
    }
    foreach net [dict get $device strips] sx [dict get $device strip_x] {
        add_pin $row.down $net $sx 0.0
    }
    add_pin $row.down [dict get $device body] \
        [expr {[dict get $device x] + [dict get $device ring_x]}] \
        [expr {-[dict get $device ring_y]}]
}

# Deep n-well region around the well row, tied to VPP at its top left corner
set well_left  [expr {-$iso_clear}]
set well_right [expr {$row_width(well) + $iso_clear}]
set well_half  [expr {$row_half(well) - $ring_outside}]
add_pin well.up VPP [expr {$well_left - $ring_tap}] [expr {$well_half + $ring_tap}]

# Rows from the top down, each with its up channel, row and down channel
set y 0.0
foreach row $rows {
    set up_nets($row) [channel_nets $row.up]
    set down_nets($row) [channel_nets $row.down]
    set up_height [expr {$channel_clear + [llength $up_nets($row)] * $track_pitch}]
    set down_height [expr {$channel_clear + [llength $down_nets($row)] * $track_pitch}]
    set y [expr {$y - $up_height - $row_half($row)}]
    set row_y($row) [on_grid $y]
    set y [expr {$y - $row_half($row) - $down_height}]
}

# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------

cellname create driver
load driver

foreach name [array names info] {
    set device $info($name)
    set x [dict get $device x]
    set y $row_y([dict get $device row])
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell [dict get $device cell] child 0 0
}

# Body tap contacts at the bottom right corner of every guard ring
foreach name [array names info] {
    set device $info($name)
    set x [expr {[dict get $device x] + [dict get $device ring_x]}]
    set y [expr {$row_y([dict get $device row]) - [dict get $device ring_y]}]
    centred mcon   $x $y 0.17 0.17
    centred metal1 $x $y 0.23 0.29
}

# Deep n-well with its n-well ring, and the divider between the two p-wells
box values [on_grid [expr {$well_left}]]um [on_grid [expr {$row_y(well) - $well_half}]]um \
    [on_grid [expr {$well_right}]]um [on_grid [expr {$row_y(well) + $well_half}]]um
sky130::mvdeep_nwell_draw
draw_rect nwell [expr {$divider_x - $divider_width / 2.0}] [expr {$row_y(well) - $well_half}] \
    [expr {$divider_x + $divider_width / 2.0}] [expr {$row_y(well) + $well_half}]
set tap_x [expr {$well_left - $ring_tap}]
set tap_y [expr {$row_y(well) + $well_half + $ring_tap}]
centred mcon   $tap_x $tap_y 0.17 0.17
centred metal1 $tap_x $tap_y 0.23 0.29

# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------

set spine_nets {}
foreach row $rows {
    foreach net [concat $up_nets($row) $down_nets($row)] {
        lappend net_channels($net) $row
    }
}
set plate_nets {}
foreach {name top bottom width length row offset} $capacitors {
    lappend plate_nets $top $bottom
}
foreach net [lsort [array names net_channels]] {
    if {[llength $net_channels($net)] > 1 || $net in $ports || $net in $probes
            || $net in $plate_nets} {
        lappend spine_nets $net
    }
}

set right_edge 0.0
foreach row $rows {
    if {$row_width($row) > $right_edge} {set right_edge $row_width($row)}
}
set right_edge [expr {$right_edge + $iso_clear + 4.0}]
set spine_index 0
foreach net $spine_nets {
    set spine_x($net) [on_grid [expr {$right_edge + $spine_index * $spine_pitch}]]
    incr spine_index
}

proc draw_channel {channel nets direction row_edge} {
    global pins track_pitch track_width channel_clear spine_x spine_y
    set index 0
    foreach net $nets {
        set track_y [expr {$row_edge + $direction * ($channel_clear + ($index + 0.5) * $track_pitch)}]
        set track_y [on_grid $track_y]
        set left 1e9
        set right -1e9
        set count 0
        foreach pin $pins($channel) {
            if {[lindex $pin 0] eq $net} {incr count}
        }
        # a strip shared by the two devices it joins needs no track
        if {$count < 2 && ![info exists spine_x($net)]} {
            incr index
            continue
        }
        foreach pin $pins($channel) {
            lassign $pin pin_net pin_x pin_y
            if {$pin_net ne $net} continue
            if {$pin_x < $left} {set left $pin_x}
            if {$pin_x > $right} {set right $pin_x}
            via1_at $pin_x $pin_y
            draw_rect metal2 [expr {$pin_x - 0.13}] [expr {min($pin_y, $track_y)}] \
                [expr {$pin_x + 0.13}] [expr {max($pin_y, $track_y)}]
            via2_at $pin_x $track_y
        }
        if {[info exists spine_x($net)]} {
            set right $spine_x($net)
            via3_at $right $track_y
            lappend spine_y($net) $track_y
        }
        draw_rect metal3 [expr {$left - 0.2}] [expr {$track_y - $track_width / 2.0}] \
            [expr {$right + 0.2}] [expr {$track_y + $track_width / 2.0}]
        incr index
    }
}

# Pin offsets become absolute once the row centres are known
foreach row $rows {
    foreach channel [list $row.up $row.down] {
        set placed {}
        foreach pin $pins($channel) {
            lassign $pin net x y
            lappend placed [list $net $x [expr {$row_y($row) + $y}]]
        }
        set pins($channel) $placed
    }
}
foreach row $rows {
    draw_channel $row.up $up_nets($row) 1 [expr {$row_y($row) + $row_half($row)}]
    draw_channel $row.down $down_nets($row) -1 [expr {$row_y($row) - $row_half($row)}]
}

# -----------------------------------------------------------------------------
# MIM capacitors
# -----------------------------------------------------------------------------
# Both plates reach their spines on metal 3 strips inside the row bands, clear
# of the channel tracks. The top plate drops to its strip through a via 2.5 um
# left of the plate, because unrelated metal 3 must keep 1.34 um from the
# capacitor (capm.11).

set mim_x [on_grid [expr {$spine_x([lindex $spine_nets end]) + 9.0}]]
foreach {name top bottom width length row offset} $capacitors {
    set cell drv_$name
    cellname create $cell
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $width l $length]]
    save $cell
    load driver

    set mim_y [on_grid [expr {$row_y($row) + $offset}]]
    box values ${mim_x}um ${mim_y}um ${mim_x}um ${mim_y}um
    getcell $cell child 0 0

    set plate_left [expr {$mim_x - $width / 2.0}]
    set via_x [expr {$plate_left - 2.5}]
    set top_y [expr {$mim_y + 1.3}]
    set bottom_y [expr {$mim_y - 1.3}]
    draw_rect metal4 [expr {$via_x - 0.2}] [expr {$top_y - 0.3}] \
        $plate_left [expr {$top_y + 0.3}]
    via3_at $via_x $top_y
    draw_rect metal3 [expr {$spine_x($top) - 0.2}] [expr {$top_y - 0.3}] \
        [expr {$via_x + 0.2}] [expr {$top_y + 0.3}]
    draw_rect metal3 [expr {$spine_x($bottom) - 0.2}] [expr {$bottom_y - 0.3}] \
        [expr {$plate_left - 0.5}] [expr {$bottom_y + 0.3}]
    foreach net [list $top $bottom] y [list $top_y $bottom_y] {
        via3_at $spine_x($net) $y
        lappend spine_y($net) $y
    }
}

# -----------------------------------------------------------------------------
# Spines and ports
# -----------------------------------------------------------------------------

foreach net $spine_nets {
    set low [tcl::mathfunc::min {*}$spine_y($net)]
    set high [tcl::mathfunc::max {*}$spine_y($net)]
    draw_rect metal4 [expr {$spine_x($net) - $spine_width / 2.0}] [expr {$low - 1.0}] \
        [expr {$spine_x($net) + $spine_width / 2.0}] [expr {$high + 1.0}]
}

set index 1
foreach net [concat $ports $probes] {
    set x $spine_x($net)
    set y [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 0.7}]
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
        [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $net c metal4
    if {$net in $ports} {
        port make $index
        incr index
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
set width  [format %.2f [expr {[box width] * $um_per_unit}]]
set height [format %.2f [expr {[box height] * $um_per_unit}]]
puts "driver: $width x $height um, [llength [array names info]] devices"
save driver
gds write driver.gds
quit -noprompt
