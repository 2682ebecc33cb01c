# =============================================================================
# driver.tcl  Layout of one tileable word-line driver row
# =============================================================================

set out_dir build/layout
file mkdir $out_dir
cd $out_dir

set um_per_unit [cif scale out]

# -----------------------------------------------------------------------------
# Row frame
# -----------------------------------------------------------------------------
# Rows abut at y = 0 and y = pitch. Shared nets run as metal 3 buses from edge
# to edge at the same x, and every well is a stripe through the row. Only the
# n-well of the deep n-well ring and of the VPP stripe reach 0.4 um past both
# edges, where they overlap the same wells of the next row.

set pitch 15.0

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1_at {x y} {
    centred via1   $x $y 0.26 0.26
    centred metal1 $x $y 0.26 0.36
    centred metal2 $x $y 0.38 0.32
}

proc via2_at {x y} {
    centred via2   $x $y 0.28 0.28
    centred metal2 $x $y 0.38 0.32
    centred metal3 $x $y 0.40 0.40
}

proc via3_at {x y} {
    centred via3   $x $y 0.32 0.32
    centred metal3 $x $y 0.40 0.40
    centred metal4 $x $y 0.40 0.40
}

proc via4_at {x y} {
    centred via4   $x $y 1.18 1.18
    centred metal4 $x $y 1.30 1.30
    centred metal5 $x $y 1.60 1.60
}

# Tap strip with contacts along its length and a metal 1 strap on top
array set tap_types {
    ptap {mvpsd mvpsc} ntap {mvnsd mvnsc} ptap_lv {psd psc} ntap_lv {nsd nsc}
}
set straps {}

proc tap {kind net x1 y1 x2 y2} {
    global tap_types straps
    lassign $tap_types($kind) diffusion contact
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect mcon     [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect li   [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    } else {
        rect li   [expr {$x1 + 0.12}] [expr {$y1 + 0.04}] [expr {$x2 - 0.12}] [expr {$y2 - 0.04}]
    }
    rect metal1   [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    lappend straps [list $net [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] \
        [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]]
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Each piece is one kit generator call with gate contacts on top only, so
# strips leave downwards or on metal 2 over the diffusion and gates leave
# upwards. x0 is the first strip and y0 the bottom of the diffusion. A gate
# written < or > is a dummy tied by metal 1 to the strip on its left or right.
#
# name  generator  w  l  x0  y0  gate of each finger  net of each strip

set pieces {
    pos_p1      pfet_01v8       1    0.5  1.445  1.8
        {pos_work_b strobe park_pos}
        {pos_work VDD pos_pmid pos_work_b}
    pos_p2      pfet_01v8       1    0.5  4.405  1.8
        {en_pos}
        {VDD pos_pmid}
    pos_nl      nfet_01v8       0.65 0.5  6.795  2.4
        {pos_work_b park_pos strobe en_pos}
        {pos_work HVGND pos_work_b pos_nmid HVGND}
    neg_p1      pfet_01v8       2    0.5  1.445  7.6
        {neg_workb strobe park_neg}
        {neg_work VDD neg_pa neg_workb}
    neg_p2      pfet_01v8       2    0.5  4.405  7.6
        {en_neg}
        {VDD neg_pa}
    neg_nl      nfet_01v8       1    0.5  6.795  8.2
        {neg_workb park_neg strobe en_neg}
        {neg_work HVGND neg_workb neg_na HVGND}

    pos_input   nfet_g5v0d10v5  2    0.5  11.335 1.3
        {< pos_work QP QP pos_work pos_work_b pos_work_b >}
        {HVGND HVGND pos_q3 pos_q1 pos_q3 HVGND pos_q2 HVGND HVGND}
    out_mnw     nfet_g5v0d10v5  5    0.5  11.335 7.3
        {QP QP QP QP}
        {out_x HVGND out_x HVGND out_x}
    pos_out_n   nfet_g5v0d10v5  3    0.5  15.085 7.3
        {pos_q2 pos_q2}
        {QP HVGND QP}
    pos_q3_hold nfet_g5v0d10v5  0.5  0.5  12.3   5.9
        {pos_work_b}
        {pos_q3 QP}
    pos_hold    nfet_g5v0d10v5  0.5  0.5  17.38  7.3
        {pos_work_b park_pos}
        {VPP QP HVGND}

    pos_mirror  pfet_g5v0d10v5  2    0.5  22.27  1.4
        {< pos_q1 pos_q1 pos_q1 pos_q1 pos_q1 pos_q1 >}
        {VPP VPP pos_q2 VPP pos_q1 VPP pos_q2 VPP VPP}
    pos_keeper  pfet_g5v0d10v5  0.5  2    22.27  5.0
        {QP pos_q2}
        {pos_q2 VPP pos_q1}
    pos_out_p   pfet_g5v0d10v5  3    0.5  22.27  8.3
        {pos_q2 pos_q2}
        {QP VPP QP}
    out_hold    pfet_g5v0d10v5  1    0.5  25.3   8.3
        {VISO}
        {out_x HVGND}

    out_mne     nfet_g5v0d10v5  5    0.5  31.435 2.0
        {VISO QN QN VISO VISO QN QN VISO}
        {out_x WL VBOT WL out_x WL VBOT WL out_x}

    neg_mirror  nfet_g5v0d10v5  1    0.5  40.865 2.85
        {< neg_set neg_diode neg_diode neg_diode neg_diode neg_set >}
        {VNN neg_reset neg_diode VNN neg_set VNN neg_diode neg_reset VNN}
    neg_keeper  nfet_g5v0d10v5  0.5  4    40.865 7.6
        {neg_reset neg_set}
        {neg_set VNN neg_reset}
    neg_casc_c  nfet_g5v0d10v5  2    0.5  47.75  10.3
        {VMID VMID}
        {neg_dreset neg_reset neg_dreset}
    neg_out_n   nfet_g5v0d10v5  3    0.5  50.035 2.0
        {neg_latch neg_latch}
        {QN VNN QN}
    neg_casc_b  nfet_g5v0d10v5  2    0.5  52.205 2.0
        {VMID VMID}
        {neg_dset neg_set neg_dset}
    neg_latch_n nfet_g5v0d10v5  1.5  0.5  50.035 6.6
        {< neg_reset neg_reset neg_set neg_set neg_set neg_set neg_reset neg_reset >}
        {VNN VNN neg_latchb VNN neg_latch VNN neg_latch VNN neg_latchb VNN VNN}

    neg_hold_s  nfet_g5v0d10v5  2.5  1.6  60.905 1.8
        {neg_dset}
        {HVGND HVGND}
    neg_hold_r  nfet_g5v0d10v5  2.5  1.6  60.905 8.0
        {neg_dreset}
        {HVGND HVGND}

    neg_out_p   pfet_g5v0d10v5  3    0.5  65.675 1.4
        {neg_latch neg_latch neg_latch neg_latch}
        {QN HVGND QN HVGND QN}
    neg_latch_p pfet_g5v0d10v5  0.5  0.5  65.675 6.9
        {< neg_latch neg_latch neg_latchb neg_latchb neg_latchb neg_latchb neg_latch neg_latch >}
        {HVGND HVGND neg_latchb HVGND neg_latch HVGND neg_latch HVGND neg_latchb HVGND HVGND}
    neg_input   pfet_g5v0d10v5  2    0.5  65.675 10.0
        {< neg_work neg_work neg_workb neg_workb neg_workb neg_workb neg_work neg_work >}
        {VDD VDD neg_dreset VDD neg_dset VDD neg_dset VDD neg_dreset VDD VDD}

    out_mpw     pfet_g5v0d10v5  5    0.5  77.885 1.2
        {QP QP QP QP QP QP}
        {WL VTOP WL VTOP WL VTOP WL}
    out_mpe     pfet_g5v0d10v5  5    0.5  77.885 7.3
        {QN VISO VISO QN QN VISO VISO QN QN VISO VISO QN QN VISO VISO QN}
        {HVGND out_y WL out_y HVGND out_y WL out_y HVGND out_y WL out_y HVGND out_y WL out_y HVGND}
}

# -----------------------------------------------------------------------------
# Wells and taps
# -----------------------------------------------------------------------------
# The deep n-well holds the VBOT p-well (MNE, MNWI) and the VNN p-well
# (shifter_neg mirror, cascodes and latch), split by an n-well divider. Its
# ring is the VPP stripe on the left, a stripe on the right and two bands at
# the row edges, which the VPP n-taps strap.

set deep_nwell {29.35 0.0 60.02 15.0}

set wells {
    nwell  0.40  0.0  6.25 15.0
    nwell 21.11 -0.4 30.38 15.4
    nwell 28.95 -0.4 60.42  1.03
    nwell 28.95 13.97 60.42 15.4
    nwell 38.81 -0.4 39.81 15.4
    nwell 58.99 -0.4 60.42 15.4
    nwell 64.52  0.0 74.73 15.0
    nwell 76.73  0.0 91.68 15.0
}

set taps {
    ntap_lv VDD    0.58  0.18  0.99 14.82
    ntap_lv VDD    5.66  0.18  6.07 14.82
    ntap_lv VDD    0.58  0.18  6.07  0.59
    ntap_lv VDD    0.58 14.41  6.07 14.82
    ptap_lv HVGND  6.59  0.18 10.13  0.59
    ptap_lv HVGND  6.59 14.41 10.13 14.82

    ptap    HVGND 10.40  0.33 10.81 14.67
    ptap    HVGND 10.40  0.33 20.68  0.74
    ptap    HVGND 10.40 14.26 20.68 14.67
    ptap    HVGND 20.27  0.33 20.68 14.67

    ntap    VPP   21.44  0.0  21.85 15.0
    ntap    VPP   21.44  0.0  60.09  0.41
    ntap    VPP   21.44 14.59 60.09 15.0

    ptap    VBOT  30.51  1.17 30.92 13.83
    ptap    VBOT  38.27  1.17 38.68 13.83
    ptap    VBOT  30.51  1.17 38.68  1.58
    ptap    VBOT  30.51 13.42 38.68 13.83

    ptap    VNN   39.94  1.17 40.35 13.83
    ptap    VNN   58.45  1.17 58.86 13.83
    ptap    VNN   39.94  1.17 58.86  1.58
    ptap    VNN   39.94 13.42 58.86 13.83

    ptap    HVGND 60.85  0.33 64.02  0.74
    ptap    HVGND 60.85 14.26 64.02 14.67
    ptap    HVGND 63.61  0.33 64.02 14.67

    ntap    VDD   64.85  0.33 65.26 14.67
    ntap    VDD   73.99  0.33 74.40 14.67
    ntap    VDD   64.85  0.33 74.40  0.74

    ptap    HVGND 75.52  0.33 75.93 14.67

    ntap    VTOP  77.06  0.33 77.47 14.67
    ntap    VTOP  90.94  0.33 91.35 14.67
    ntap    VTOP  77.06  0.33 91.35  0.74
    ntap    VTOP  77.06 14.26 91.35 14.67
}

# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------
# Tracks run on metal 2 along the row and risers on metal 3 across it; a via
# is placed wherever a track meets a pin, strap or riser of its own net. The
# track order keeps every complementary pair (work and work_b, q1 and q2, set
# and reset, dset and dreset, latch and latchb) apart or behind a quiet net.
#
# net  y  x from  x to

set tracks {
    pos_work     0.95   1.445 11.3
    pos_work_b   1.45   3.815  8.375
    pos_nmid     1.95   7.7    9.9
    pos_pmid     2.05   3.025  5.195
    VDD          2.55   0.6    5.95
    HVGND        2.72   7.585 10.6
    pos_work_b   3.75   1.84  17.9
    strobe       4.35   0.25   8.77
    park_pos     4.95   2.9    9.1
    en_pos       5.55   1.9    9.56
    neg_work     6.25   1.445  9.8
    neg_workb    6.85   3.815  8.375
    neg_na       7.45   8.3    9.9
    neg_pa       8.0    3.025  5.195
    VDD          8.6    0.6    5.95
    HVGND        8.7    7.585 10.6
    strobe      11.05   0.25   8.77
    park_neg    11.65   3.42   7.98
    en_neg      12.25   4.0    9.56
    neg_workb   13.3    1.84  72.5
    VDD         13.9    0.6   74.2
    neg_work    14.5    9.8   73.0

    pos_q2       1.7   16.075 27.01
    HVGND        2.3   15.285 20.5
    pos_q3       2.3   12.915 14.495
    pos_q1       2.9   13.705 25.43
    pos_work     4.35  11.3   14.89
    QP           4.95  13.31  14.75
    QP           6.1   13.09  23.415
    pos_q3       5.45  12.3   13.7
    pos_work_b   6.95  12.695 12.9
    VPP          6.7   17.38  21.65
    out_x        8.0   11.335 29.1
    QP           8.55  14.75  23.85
    HVGND        9.1   10.6   26.09
    park_pos     9.7    9.1   18.565
    pos_work_b  10.3   17.775 17.9
    pos_q2      11.15  15.48  20.5
    QP          12.575 11.73  14.75

    VPP          2.3   21.5   28.59
    pos_q1       4.3   23.455 27.405
    pos_q2       4.75  20.5   22.27
    VPP          5.25  21.5   24.56
    pos_q2       7.5   20.5   25.705
    VISO        10.2   25.695 29.9
    VPP         10.6   21.5   23.06
    pos_q2      12.2   20.5   23.455

    HVGND        0.55  20.0   63.9
    VISO         1.05  29.9   74.9
    VBOT         2.6   30.7   38.475
    out_x        4.0   29.1   37.76
    WL           5.4   32.23  36.97
    VISO         7.85  29.9   37.365
    QN           8.45  32.625 38.45

    neg_diode    2.0   42.445 45.605
    neg_reset    2.5   41.655 49.75
    VNN          3.1   40.15  47.185
    neg_set      3.6   44.025 52.995
    neg_diode    4.7   42.84  45.21
    neg_set      5.3   40.7   46.0
    VNN          5.9   40.15  45.3
    neg_reset    6.5   46.3   49.75
    neg_reset    8.95  43.01  49.75
    VNN          9.55  40.15  58.65
    neg_set     10.15  45.9   47.3
    neg_reset   10.75  48.54  49.75
    neg_dreset  11.75  47.75  71.995
    VMID        12.575 48.145 57.0

    QN           4.4   50.035 51.615
    neg_dset     2.5   52.205 60.2
    VMID         4.85  52.6   57.0
    neg_latch    5.85  50.43  51.9
    neg_latchb   6.85  51.615 72.4
    VNN          7.35  50.035 58.65
    neg_latch    7.85  51.9   72.39
    neg_set      8.95  52.8   55.17
    neg_reset   10.15  49.75  56.75

    neg_dset     4.65  60.2   62.05
    HVGND        9.0   60.905 63.9
    neg_dset    10.3   60.2   70.415

    QN           2.9   65.675 69.5
    HVGND        3.9   63.8   68.045
    neg_latch    5.3   64.3   70.415
    HVGND        5.9   63.8   75.7
    HVGND        8.45  63.8   73.5
    neg_latchb   9.05  68.44  72.4
    VDD         11.0   64.9   74.3

    VTOP         2.0   77.26  81.835
    WL           4.0   77.885 91.8
    QP           6.52  78.28  83.2
    HVGND        8.2   75.7   90.525
    out_y        9.7   76.45  89.735
    WL          10.9   79.465 91.8
    QN          13.2   76.5   90.13
    VISO        13.8   74.9   89.34
}

# Risers on metal 3: net  x  y from  y to
set risers {
    strobe       0.25   4.35  11.05
    pos_work_b   6.45   1.45   3.75
    neg_workb    6.45   6.85  13.3
    park_pos     9.1    4.95   9.7
    neg_work     9.8    6.25  14.5
    pos_work    11.3    0.95   4.35
    QP          14.75   4.95  12.575
    QP          23.0    8.55  14.35
    pos_nmid     7.7    1.95   3.0
    neg_na       8.3    7.45  10.0
    neg_latchb  57.7    3.3    6.85
    pos_work_b  17.9    3.75  10.3
    pos_q3      13.7    2.3    5.45
    pos_work_b  12.9    3.75   6.95
    pos_q1      24.0    2.9    4.3
    pos_q2      20.5    1.7   12.2
    out_x       29.1    4.0    8.0
    WL          34.3    0.7    5.4
    QN          38.45   8.45  13.3
    neg_diode   43.4    2.0    4.7
    neg_set     45.9    3.6   10.15
    neg_reset   49.75   2.5   10.75
    QN          51.0    4.4   13.3
    neg_latch   51.9    5.85   7.85
    neg_set     52.9    3.6    8.95
    neg_dset    60.2    2.5   10.3
    neg_latch   64.3    5.3    7.85
    QN          69.5    2.9   13.3
    neg_latchb  72.4    6.85   9.05
    QN          76.5   12.8   13.3
    QP          83.2    6.52  14.35
    WL          91.8    0.7   10.9
    out_y       76.45   9.45   9.95
}

# Shared nets, metal 3 from edge to edge: net  x
set buses {
    VDD       1.05
    en_pos    1.9
    park_pos  2.9
    en_neg    4.0
    park_neg  5.0
    HVGND    10.6
    VPP      21.65
    VISO     29.9
    VBOT     30.7
    VNN      40.15
    VMID     57.0
    VNN      58.65
    VDD      65.05
    VISO     74.9
    HVGND    75.7
    VTOP     77.26
}

# Metal 4 runs along the row for the three nets that cross the deep n-well,
# each reached from its risers: net  y  x from  x to
set highways {
    WL    0.7   34.1  92.0
    QN   13.3   38.25 76.7
    QP   14.35  22.8  83.4
}

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------
# MIM capacitors between metal 4 and metal 5 lie over the devices, so metal 3
# stays free for risers. Each bottom plate is joined to its bus by a metal 4
# finger, and each top plate drops to its net through a metal 4 island beside
# the plate or reaches its highway directly.
#
# name  top plate  bottom plate  w  l  left and bottom of the capacitor layer

set capacitors {
    pos_nmid_cap  pos_nmid    HVGND 3  3 11.6  1.5
    neg_na_cap    neg_na      HVGND 3  3 11.6  8.5
    pos_q2_cap    pos_q2      VPP   4  4 23.5  1.8
    pos_out_cap   QP          VPP   4  4 23.5  7.3
    neg_cap       QN          VNN  11.3 8.85 40.7 2.3
    neg_latch_cap neg_latchb  VNN   5  5 56.8  6.0
    out_y_cap     out_y       HVGND 10 10.4 78.2 2.3
}

# Extra plate metal: layer x1 y1 x2 y2
set plates {
    metal4 11.2   1.1  17.69 11.9
    metal4 10.4   5.9  11.2   7.1
    metal5 16.2   1.095 17.8 11.905
    metal5  7.2   2.2  11.7   3.8
    metal5  7.8   9.2  11.7  10.8
    metal4 23.1   1.4  30.59 11.7
    metal4 21.45  7.0  23.1   8.0
    metal5 29.1   1.395 30.7 11.705
    metal5 20.0   3.0  23.6   4.6
    metal5 24.5  11.0  26.1  14.95
    metal4 39.9   1.9  40.5  11.55
    metal4 55.0   6.5  56.5  10.5
    metal5 43.2  10.9  44.8  13.95
    metal5 57.1   2.5  58.7   6.3
    metal4 75.4   4.5  77.9   5.5
    metal5 76.0   8.9  78.4  10.5
}

# Plate vias: kind x y
set plate_vias {
    via1 20.0   0.55  via1 63.0   0.55
    via4  8.0   3.0   via3  7.7  3.0
    via4  8.6  10.0   via3  8.3 10.0
    via3 10.6   6.5
    via4 20.6   3.8   via3 20.5  3.8
    via3 21.65  7.5
    via4 25.3  14.15
    via4 44.0  13.15
    via3 40.15  3.0   via3 40.15  6.5   via3 40.15 10.0
    via4 57.9   3.3   via3 57.7  3.3
    via3 75.7   5.0
    via4 76.0   9.7   via3 76.45 9.7
}

# Short joints of one net: the VPP straps run to both row edges so that they
# merge with the next row's, and a few metal 1 and metal 2 pieces join
# neighbouring pins and tracks: layer x1 y1 x2 y2
set patches {
    metal1 21.5   0.0  60.03  0.35
    metal1 21.5  14.65 60.03 15.0
    metal1 21.5   0.0  21.79 15.0
    li     21.56  0.0  21.73 15.0
    metal1 10.0   0.24 10.5   0.53
    metal1 10.0  14.47 10.5  14.76
    metal2 10.41  8.54 10.8  9.26
    metal1 68.44  5.12 68.835 5.48
}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------

set strip_pins {}
set gate_pins {}
set problems {}

proc piece_geometry {generator l} {
    set step [expr {$l + 0.29}]
    if {[string match pfet* $generator]} {
        return [list $step 0.18 0.32]
    }
    return [list $step 0.155 0.275]
}

foreach {name generator w l x0 y0 gates strips} $pieces {
    set fingers [llength $gates]
    if {[llength $strips] != $fingers + 1} {
        error "$name: $fingers fingers need [expr {$fingers + 1}] strips"
    }
    lassign [piece_geometry $generator $l] step offset pad_rise
    set cell drv_$name
    cellname create $cell
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${generator}_draw [dict merge \
        [sky130::sky130_fd_pr__${generator}_defaults] \
        [list w $w l $l nf $fingers m 1 guard 0 topc 1 botc 0]]
    save $cell
    set geometry($name) [list $x0 $y0 $w $step [expr {$y0 + $w + $pad_rise}] $gates $strips $cell \
        [expr {$x0 + $fingers * $step / 2.0}] [expr {$y0 + $w / 2.0 + $offset}]]
}

cellname create driver
load driver

foreach {name generator w l x0 y0 gates strips} $pieces {
    lassign $geometry($name) x0 y0 w step pad gates strips cell origin_x origin_y
    box values [on_grid $origin_x]um [on_grid $origin_y]um [on_grid $origin_x]um [on_grid $origin_y]um
    getcell $cell child 0 0
    set k 0
    foreach net $strips {
        lappend strip_pins [list $net [expr {$x0 + $k * $step}] $y0 [expr {$y0 + $w}] $name]
        incr k
    }
    set k 0
    foreach net $gates {
        set gx [expr {$x0 + ($k + 0.5) * $step}]
        if {$net eq "<" || $net eq ">"} {
            set side [expr {$net eq "<" ? 0 : 1}]
            set sx [expr {$x0 + ($k + $side) * $step}]
            rect metal1 [expr {min($gx, $sx) - 0.115}] [expr {$pad - 0.115}] \
                [expr {max($gx, $sx) + 0.115}] [expr {$pad + 0.115}]
            rect metal1 [expr {$sx - 0.115}] [expr {$y0 + $w - 0.2}] [expr {$sx + 0.115}] [expr {$pad + 0.115}]
        } else {
            lappend gate_pins [list $net $gx $pad $name]
        }
        incr k
    }
}

# -----------------------------------------------------------------------------
# Wells and taps
# -----------------------------------------------------------------------------

rect dnwell {*}$deep_nwell
foreach {layer x1 y1 x2 y2} $wells {
    rect $layer $x1 $y1 $x2 $y2
}
foreach {kind net x1 y1 x2 y2} $taps {
    tap $kind $net $x1 $y1 $x2 $y2
}

# -----------------------------------------------------------------------------
# Tracks, pins and vias
# -----------------------------------------------------------------------------

foreach {net y x1 x2} $tracks {
    rect metal2 [expr {$x1 - 0.19}] [expr {$y - 0.16}] [expr {$x2 + 0.19}] [expr {$y + 0.16}]
}

proc covers {x1 x2 x} {
    return [expr {$x >= $x1 - 0.01 && $x <= $x2 + 0.01}]
}

# Strips: a track over the diffusion, else the nearest track or strap below
foreach pin $strip_pins {
    lassign $pin net x bottom top name
    set best {}
    set best_gap 1e9
    foreach {tnet y x1 x2} $tracks {
        if {$tnet ne $net || ![covers $x1 $x2 $x]} continue
        if {$y >= $bottom + 0.18 && $y <= $top - 0.18} {
            set best [list track $y]
            set best_gap -1
            break
        }
        if {$y < $bottom && $bottom - $y < $best_gap} {
            set best [list track $y]
            set best_gap [expr {$bottom - $y}]
        }
    }
    if {$best_gap >= 0} {
        foreach strap $straps {
            lassign $strap snet sx1 sy1 sx2 sy2
            if {$snet ne $net || $sx2 - $sx1 < $sy2 - $sy1 || ![covers $sx1 $sx2 $x]} continue
            if {$sy2 < $bottom && $bottom - $sy2 < $best_gap} {
                set best [list strap $sy2]
                set best_gap [expr {$bottom - $sy2}]
            }
        }
    }
    if {$best eq {}} {
        lappend problems "strip $net of $name at $x has no track"
        continue
    }
    lassign $best kind y
    if {$kind eq "strap"} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.1}] [expr {$x + 0.115}] $bottom
    } else {
        if {$y < $bottom} {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $bottom
        }
        via1_at $x $y
    }
}

# Gates: the nearest track above the contact
foreach pin $gate_pins {
    lassign $pin net x pad name
    set best {}
    foreach {tnet y x1 x2} $tracks {
        if {$tnet ne $net || ![covers $x1 $x2 $x] || $y < $pad - 0.01} continue
        if {$best eq {} || $y < $best} {set best $y}
    }
    if {$best eq {}} {
        lappend problems "gate $net of $name at $x has no track"
        continue
    }
    if {$best - $pad < 0.6} {
        rect metal1 [expr {$x - 0.23}] [expr {$pad - 0.115}] [expr {$x + 0.23}] [expr {$best + 0.18}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$pad - 0.115}] [expr {$x + 0.115}] $best
    }
    via1_at $x $best
}

# Tracks across vertical straps of their own net
foreach {net y x1 x2} $tracks {
    foreach strap $straps {
        lassign $strap snet sx1 sy1 sx2 sy2
        if {$snet ne $net || $sx2 - $sx1 > $sy2 - $sy1} continue
        set sx [expr {($sx1 + $sx2) / 2.0}]
        if {[covers $x1 $x2 $sx] && $y > $sy1 + 0.2 && $y < $sy2 - 0.2} {
            via1_at $sx $y
        }
    }
}

# Risers and buses, with a via to every track of their own net that they cross
set verticals {}
foreach {net x y1 y2} $risers {
    lappend verticals [list $net $x $y1 $y2 0.2]
}
foreach {net x} $buses {
    lappend verticals [list $net $x 0.0 $pitch 0.0]
}
foreach vertical $verticals {
    lassign $vertical net x y1 y2 end
    rect metal3 [expr {$x - 0.2}] [expr {$y1 - $end}] [expr {$x + 0.2}] [expr {$y2 + $end}]
    foreach {tnet y tx1 tx2} $tracks {
        if {$tnet eq $net && [covers $tx1 $tx2 $x] && $y >= $y1 - 0.01 && $y <= $y2 + 0.01} {
            via2_at $x $y
        }
    }
}

# Highways on metal 4, joined to every riser of their net that reaches them
foreach {net y x1 x2} $highways {
    rect metal4 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    foreach {rnet x ry1 ry2} $risers {
        if {$rnet eq $net && ($ry1 == $y || $ry2 == $y)} {
            via3_at $x $y
        }
    }
}

foreach {layer x1 y1 x2 y2} $patches {
    rect $layer $x1 $y1 $x2 $y2
}

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

foreach {name top bottom w l left low} $capacitors {
    set cell drv_$name
    cellname create $cell
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_2_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_2_defaults] [list w $w l $l]]
    save $cell
    load driver
    set cx [expr {$left + $w / 2.0 + 1.345}]
    set cy [expr {$low + $l / 2.0}]
    box values [on_grid $cx]um [on_grid $cy]um [on_grid $cx]um [on_grid $cy]um
    getcell $cell child 0 0
}
foreach {layer x1 y1 x2 y2} $plates {
    rect $layer $x1 $y1 $x2 $y2
}
foreach {kind x y} $plate_vias {
    ${kind}_at $x $y
}

# An unconnected pin stops the script before the GDS is written
if {[llength $problems] > 0} {
    foreach problem $problems {
        puts "driver: $problem"
    }
    error "driver: [llength $problems] pins have no track"
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# Shared nets are labelled on their buses at the top edge, strobe and WL on
# their risers at the left and right edges, and QP and QN on their highways.

set ports {strobe en_pos park_pos en_neg park_neg VDD VPP VNN VMID HVGND
           VTOP VBOT VISO WL}

proc label_at {net layer x y} {
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
        [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $net c $layer
}

foreach {net x} $buses {
    set port_place($net) [list metal3 $x [expr {$pitch - 0.3}]]
}
set port_place(strobe) {metal3 0.25 7.7}
set port_place(WL)     {metal3 91.8 7.7}

set index 1
foreach net $ports {
    label_at $net {*}$port_place($net)
    port make $index
    incr index
}
label_at QP metal4 50.0 14.35
label_at QN metal4 50.0 13.3

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
set box_width  [format %.2f [expr {[box width] * $um_per_unit}]]
set box_height [format %.2f [expr {[box height] * $um_per_unit}]]
puts "driver: $box_width x $box_height um, [expr {[llength $pieces] / 8}] pieces"
save driver
gds write driver.gds
quit -noprompt
