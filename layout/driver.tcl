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

set pitch 12.0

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

# A strip that reaches a row edge takes its li and metal 1 to the edge, where
# they merge with the next row's, and so do its implants.
proc tap {kind net x1 y1 x2 y2} {
    global tap_types straps pitch
    lassign $tap_types($kind) diffusion contact
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect mcon     [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    set low  [expr {$y1 <= 0.0 ? 0.0 : $y1 + 0.06}]
    set high [expr {$y2 >= $pitch ? $pitch : $y2 - 0.06}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect li   [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    } else {
        rect li   [expr {$x1 + 0.12}] [expr {$y1 <= 0.0 ? 0.0 : $y1 + 0.04}] \
            [expr {$x2 - 0.12}] [expr {$y2 >= $pitch ? $pitch : $y2 - 0.04}]
    }
    rect metal1   [expr {$x1 + 0.06}] $low [expr {$x2 - 0.06}] $high
    lappend straps [list $net [expr {$x1 + 0.06}] $low [expr {$x2 - 0.06}] $high]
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
    neg_p1      pfet_01v8       2    0.5  1.445  2.3
        {neg_workb strobe park_neg}
        {neg_work VDD neg_pa neg_workb}
    neg_p2      pfet_01v8       2    0.5  4.405  2.3
        {en_neg}
        {VDD neg_pa}
    neg_nl      nfet_01v8       1    0.5  6.795  2.9
        {neg_workb park_neg strobe en_neg}
        {neg_work HVGND neg_workb neg_na HVGND}

    pos_p1      pfet_01v8       1    0.5  12.245 1.8
        {pos_work_b strobe park_pos}
        {pos_work VDD pos_pmid pos_work_b}
    pos_p2      pfet_01v8       1    0.5  15.205 1.8
        {en_pos}
        {VDD pos_pmid}
    pos_nl      nfet_01v8       0.65 0.5  17.595 2.4
        {pos_work_b park_pos strobe en_pos}
        {pos_work HVGND pos_work_b pos_nmid HVGND}

    pos_input   nfet_g5v0d10v5  2    0.5  22.135 1.3
        {< pos_work QP QP pos_work pos_work_b pos_work_b >}
        {HVGND HVGND pos_q3 pos_q1 pos_q3 HVGND pos_q2 HVGND HVGND}
    pos_q3_hold nfet_g5v0d10v5  0.5  0.5  23.1   5.9
        {pos_work_b}
        {pos_q3 QP}
    out_mnw     nfet_g5v0d10v5  2.5  0.5  22.135 7.3
        {QP QP QP QP QP QP QP QP}
        {out_x HVGND out_x HVGND out_x HVGND out_x HVGND out_x}
    pos_hold    nfet_g5v0d10v5  0.5  0.5  29.2   6.5
        {pos_work_b park_pos}
        {VPP QP HVGND}
    pos_out_n   nfet_g5v0d10v5  3    0.5  31.75  7.0
        {pos_q2 pos_q2}
        {QP HVGND QP}

    pos_mirror  pfet_g5v0d10v5  2    0.5  36.27  1.4
        {< pos_q1 pos_q1 pos_q1 pos_q1 pos_q1 pos_q1 >}
        {VPP VPP pos_q2 VPP pos_q1 VPP pos_q2 VPP VPP}
    pos_keeper  pfet_g5v0d10v5  0.5  2    36.27  5.0
        {QP pos_q2}
        {pos_q2 VPP pos_q1}
    pos_out_p   pfet_g5v0d10v5  3    0.5  36.27  6.5
        {pos_q2 pos_q2}
        {QP VPP QP}
    out_hold    pfet_g5v0d10v5  1    0.5  39.3   8.3
        {VISO}
        {out_x HVGND}

    out_mne     nfet_g5v0d10v5  5    0.5  45.435 2.0
        {VISO QN QN VISO VISO QN QN VISO}
        {out_x WL VBOT WL out_x WL VBOT WL out_x}

    neg_mirror  nfet_g5v0d10v5  1    0.5  54.865 2.75
        {< neg_set neg_diode neg_diode neg_diode neg_diode neg_set >}
        {VNN neg_reset neg_diode VNN neg_set VNN neg_diode neg_reset VNN}
    neg_casc_b  nfet_g5v0d10v5  2    0.5  61.775 2.0
        {VMID VMID}
        {neg_dset neg_set neg_dset}
    neg_out_n   nfet_g5v0d10v5  3    0.5  63.945 2.0
        {neg_latch neg_latch}
        {QN VNN QN}
    neg_casc_c  nfet_g5v0d10v5  2    0.5  66.115 2.0
        {VMID VMID}
        {neg_dreset neg_reset neg_dreset}
    neg_keeper  nfet_g5v0d10v5  0.5  4    54.865 7.6
        {neg_reset neg_set}
        {neg_set VNN neg_reset}
    neg_latch_n nfet_g5v0d10v5  1.5  0.5  64.035 6.6
        {< neg_reset neg_reset neg_set neg_set neg_set neg_set neg_reset neg_reset >}
        {VNN VNN neg_latchb VNN neg_latch VNN neg_latch VNN neg_latchb VNN VNN}

    neg_hold_s  nfet_g5v0d10v5  2.5  1.6  74.905 1.8
        {neg_dset}
        {HVGND HVGND}
    neg_hold_r  nfet_g5v0d10v5  2.5  1.6  74.905 6.3
        {neg_dreset}
        {HVGND HVGND}

    neg_input   pfet_g5v0d10v5  2    0.5  79.675 1.77
        {< neg_work neg_work neg_workb neg_workb neg_workb neg_workb neg_work neg_work >}
        {VDD VDD neg_dreset VDD neg_dset VDD neg_dset VDD neg_dreset VDD VDD}
    neg_latch_p pfet_g5v0d10v5  0.5  0.5  79.675 8.3
        {< neg_latch neg_latch neg_latchb neg_latchb neg_latchb neg_latchb neg_latch neg_latch >}
        {HVGND HVGND neg_latchb HVGND neg_latch HVGND neg_latch HVGND neg_latchb HVGND HVGND}
    neg_out_p   pfet_g5v0d10v5  3    0.5  88.165 5.9
        {neg_latch neg_latch neg_latch neg_latch}
        {QN HVGND QN HVGND QN}

    out_mpw     pfet_g5v0d10v5  5    0.5  95.705 1.6
        {QP QP QP QP QP QP}
        {WL VTOP WL VTOP WL VTOP WL}
    out_mpe     pfet_g5v0d10v5  5    0.5  101.035 1.6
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

set deep_nwell {43.35 0.0 74.02 12.0}

set wells {
    nwell  0.40 -0.4  6.25  7.94
    nwell 11.2  -0.4 17.05  6.59
    nwell 35.11 -0.4 44.38 12.4
    nwell 42.95 -0.4 74.42  1.03
    nwell 42.95 10.97 74.42 12.4
    nwell 52.81 -0.4 53.81 12.4
    nwell 72.99 -0.4 74.42 12.4
    nwell 78.52 -0.4 92.55  9.35
    nwell 94.55 -0.4 114.84 8.99
}

set taps {
    ntap_lv VDD     0.58  0.00   0.99  7.76
    ntap_lv VDD     5.66  0.00   6.07  7.76
    ntap_lv VDD     0.58  0.00   6.07  0.41
    ntap_lv VDD     0.58  7.35   6.07  7.76
    ptap_lv HVGND   6.59  0.00  10.13  0.41
    ptap_lv HVGND   6.59 11.59  10.13 12.00
    ptap_lv HVGND  10.40  0.00  10.81 12.00

    ntap_lv VDD    11.38  0.00  11.79  6.41
    ntap_lv VDD    16.46  0.00  16.87  6.41
    ntap_lv VDD    11.38  0.00  16.87  0.41
    ntap_lv VDD    11.38  6.00  16.87  6.41
    ptap_lv HVGND  17.39  0.00  20.93  0.41
    ptap_lv HVGND  17.39 11.59  20.93 12.00

    ptap    HVGND  21.20  0.00  21.61 12.00
    ptap    HVGND  21.20  0.00  34.68  0.41
    ptap    HVGND  21.20 11.59  34.68 12.00
    ptap    HVGND  34.27  0.00  34.68 12.00

    ntap    VPP    35.44  0.00  35.85 12.00
    ntap    VPP    35.44  0.00  74.09  0.41
    ntap    VPP    35.44 11.59  74.09 12.00

    ptap    VBOT   44.51  1.17  44.92 10.83
    ptap    VBOT   52.27  1.17  52.68 10.83
    ptap    VBOT   44.51  1.17  52.68  1.58
    ptap    VBOT   44.51 10.42  52.68 10.83

    ptap    VNN    53.94  1.17  54.35 10.83
    ptap    VNN    72.45  1.17  72.86 10.83
    ptap    VNN    53.94  1.17  72.86  1.58
    ptap    VNN    53.94 10.42  72.86 10.83

    ptap    HVGND  74.85  0.00  78.02  0.41
    ptap    HVGND  74.85 11.59  78.02 12.00
    ptap    HVGND  77.61  0.00  78.02 12.00

    ntap    VDD    78.85  0.00  79.26  9.00
    ntap    VDD    91.80  0.00  92.21  9.00
    ntap    VDD    78.85  0.00  92.21  0.41

    ptap    HVGND  93.34  0.00  93.75 12.00

    ntap    VTOP   94.88  0.00  95.29  8.66
    ntap    VTOP  114.10  0.00 114.51  8.66
    ntap    VTOP   94.88  0.00 114.51  0.41
    ntap    VTOP   94.88  8.25 114.51  8.66
}

# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------
# Tracks run on metal 2 along the row and risers on metal 3 across it; a via
# is placed wherever a track meets a pin, strap or riser of its own net. The
# track order keeps every complementary pair (work and work_b, q1 and q2, set
# and reset, dset and dreset, latch and latchb) apart or behind a quiet net.
# The bands along both row edges are kept for the nets that cross the row:
# HVGND and VISO on metal 2 at the bottom, shifter_neg's work, workb and VDD
# between them on metal 2 at the top.
#
# net  y  x from  x to

set tracks {
    neg_work     0.95   1.445  9.8
    neg_workb    1.55   3.815  8.375
    neg_na       2.15   8.3    9.9
    neg_pa       2.7    3.025  5.195
    VDD          3.3    0.6    5.95
    HVGND        3.4    7.585 10.6
    strobe       5.75   0.25   8.77
    park_neg     6.35   3.42   7.98
    en_neg       6.95   4.0    9.56
    neg_workb    5.15   1.84   7.19
    strobe       7.5    0.25  15.0

    pos_work     0.95  12.245 22.1
    pos_work_b   1.45  14.615 19.175
    pos_nmid     1.95  18.5   20.7
    pos_pmid     2.05  13.825 15.995
    VDD          2.55  11.4   16.75
    HVGND        2.72  18.385 21.4
    pos_work_b   3.75  12.64  28.7
    strobe       4.35  13.2   19.57
    park_pos     4.95  13.7   19.9
    en_pos       5.55  12.7   20.36

    HVGND        0.45  10.0   77.8
    VISO         1.05  43.9   92.72
    neg_workb   10.78   1.84  78.4
    VDD         11.25   0.6   79.15
    neg_work    11.72   9.8   79.85

    pos_q2       1.7   26.875 41.01
    pos_q3       2.3   23.715 25.295
    HVGND        2.3   26.085 34.5
    pos_q1       2.9   24.505 39.43
    pos_work     4.35  22.1   25.69
    QP           4.95  24.11  25.55
    pos_q3       5.45  23.1   24.5
    QP           6.1   23.89  37.415
    VPP          6.7   29.2   37.2
    pos_work_b   6.95  23.495 23.7
    out_x        8.0   22.135 43.1
    QP           8.55  25.55  37.85
    HVGND        9.1   21.4   40.09
    park_pos     9.7   19.9   30.4
    QP          10.2   22.53  28.06
    pos_work_b  10.3   28.7   29.7
    pos_q2      10.3   32.1   37.455

    VPP          2.3   35.5   42.59
    pos_q1       4.3   37.455 41.405
    pos_q2       4.75  34.5   36.27
    VPP          5.25  35.5   38.56
    pos_q2       7.5   34.5   39.705
    VISO        10.3   39.695 43.9

    VBOT         2.6   44.7   52.475
    out_x        4.0   43.1   51.76
    WL           5.4   46.23  50.97
    VISO         7.85  43.9   51.365
    QN           8.45  46.625 51.9

    neg_diode    1.9   56.445 59.605
    neg_dset     1.95  61.775 84.415
    neg_reset    2.45  55.655 66.905
    VNN          3.0   54.15  73.05
    neg_set      3.55  58.025 65.15
    neg_dreset   3.55  66.115 85.995
    QN           4.3   63.945 65.525
    neg_diode    4.7   56.84  59.21
    VMID         4.85  62.17  71.55
    neg_set      5.3   54.7   60.0
    neg_latch    5.85  64.34  65.85
    VNN          5.9   54.15  59.3
    neg_reset    6.5   60.3   63.75
    neg_latchb   6.85  65.615 86.8
    VNN          7.35  64.035 73.05
    neg_latch    7.85  65.85  85.205
    neg_reset    8.95  57.01  63.75
    neg_set      8.95  65.15  69.17
    VNN          9.55  54.15  73.05
    neg_set     10.15  59.9   61.3
    neg_reset   10.15  63.75  70.75

    HVGND        2.75  74.9   78.0
    neg_dset     4.65  74.6   75.85
    HVGND        7.35  74.9   93.52
    neg_dreset   9.2   75.85  77.7

    VDD          2.75  78.95  87.575
    neg_workb    4.4   78.4   84.81
    VDD          5.0   79.15  86.39
    neg_work     5.6   79.85  86.39
    QN           6.5   88.165 91.325
    neg_latch    9.25  80.55  90.93
    HVGND        9.75  77.8   87.6
    neg_latchb  10.25  82.44  86.8

    VTOP         2.3   95.08  100.445
    HVGND        3.0   93.52  113.675
    out_y        3.9   95.9   112.885
    WL           5.1   95.705 114.95
    QP           7.25  96.1   100.05
    QN           7.25  101.43 113.28
    VISO         7.85  92.72  113.28
}

# Risers on metal 3: net  x  y from  y to
set risers {
    strobe       0.25   5.75   7.5
    neg_workb    6.45   1.55  10.78
    neg_na       8.3    2.15   9.3
    neg_work     9.8    0.95  11.72
    strobe      15.0    4.35   7.5
    pos_work_b  17.25   1.45   3.75
    pos_nmid    18.5    1.95   3.0
    park_pos    19.9    4.95   9.7
    pos_work    22.1    0.95   4.35

    pos_work_b  23.7    3.75   6.95
    pos_q3      24.5    2.3    5.45
    QP          25.55   4.95  10.2
    pos_work_b  28.7    3.75  10.3
    pos_q2      34.5    1.7   10.3
    QP          37.0    8.55  11.65
    pos_q1      38.0    2.9    4.3

    out_x       43.1    4.0    8.0
    WL          48.3    0.35   5.4
    QN          51.9    8.45  11.0

    neg_diode   57.4    1.9    4.7
    neg_set     59.9    3.55  10.15
    neg_reset   63.75   2.45  10.15
    QN          64.45   4.3   11.0
    neg_set     65.15   3.55   8.95
    neg_latch   65.85   5.85   7.85

    neg_latchb  73.85   1.5    6.85
    neg_dset    74.6    1.95   4.65
    neg_dreset  77.7    3.55   9.2

    neg_workb   78.4    4.4   10.78
    neg_work    79.85   5.6   11.72
    neg_latch   80.55   7.85   9.25
    neg_latchb  86.8    6.85  10.25
    QN          89.35   6.5   11.0

    out_y       95.9    3.9    8.5
    QP          97.0    7.25  11.65
    QN         102.0    7.25  11.0
    WL         114.95   0.35   5.1
}

# Shared nets, metal 3 from edge to edge: net  x
set buses {
    VDD       1.05
    en_neg    4.0
    park_neg  5.0
    HVGND    10.6
    VDD      11.85
    en_pos   12.7
    park_pos 13.7
    HVGND    21.4
    VPP      35.65
    VISO     43.9
    VBOT     44.7
    VMID     71.55
    VNN      73.05
    VDD      79.15
    VISO     92.72
    HVGND    93.52
    VTOP     95.08
}

# The three nets that cross the deep n-well run in the row's edge bands, QN
# and QP at the top and WL at the bottom. They are metal 4 except under the QN
# capacitor, whose plate rules keep other metal 4 1.34 um away, where they
# drop to metal 3 between the buses: net  layer  y  x from  x to
set highways {
    QP  metal4 11.65  36.8   53.4
    QP  metal3 11.65  53.4   70.8
    QP  metal4 11.65  70.8   97.2
    QN  metal3 11.0   51.9   70.2
    QN  metal4 11.0   70.2  102.2
    WL  metal3  0.35  48.3   70.1
    WL  metal4  0.35  70.1  115.15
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
    neg_na_cap    neg_na      HVGND 3    3    11.9  7.8
    pos_nmid_cap  pos_nmid    HVGND 3    3    22.4  1.5
    pos_q2_cap    pos_q2      VPP   4    4    37.5  1.8
    pos_out_cap   QP          VPP   4    4    46.3  2.0
    neg_cap       QN          VNN  11.3  8.85 55.2  2.3
    neg_latch_cap neg_latchb  VNN   5    5    73.4  3.5
    out_y_cap     out_y       HVGND 13.7 7.6  98.0  1.85
}

# Extra plate metal: layer x1 y1 x2 y2
set plates {
    metal4 10.4   8.5  11.6   9.5
    metal5  7.8   8.5  12.1  10.1
    metal4 21.2   2.5  22.1   3.5
    metal5 18.0   2.2  23.0   3.8
    metal4 35.45  5.3  37.2   6.2
    metal4 44.5   1.6  46.0   6.2
    metal5 34.0   3.0  38.2   4.6
    metal5 47.5   5.0  49.1  11.8
    metal5 51.1   8.7  55.8  10.3
    metal4 69.5   4.0  73.1   5.0
    metal5 73.48  0.7  75.08  4.2
    metal4 93.3   4.0  97.7   5.0
    metal5 95.1   7.7  98.6   9.3
}

# Plate and highway vias: kind x y
set plate_vias {
    via1 10.0   0.45  via1 30.8   0.45  via1 77.0   0.45
    via3 10.6   9.0   via4  8.6   9.3   via3  8.3   9.3
    via3 21.4   3.0   via4 18.8   3.0   via3 18.5   3.0
    via3 35.65  5.75  via4 34.6   3.8   via3 34.5   3.8
    via4 48.3  11.0
    via4 51.9   9.5   via3 51.9   9.5
    via3 73.05  4.5
    via4 74.2   1.5   via3 73.85  1.5
    via3 93.52  4.5   via4 95.9   8.5   via3 95.9   8.5
    via3 37.0  11.65  via3 53.4  11.65  via3 70.8  11.65
    via3 70.2  11.0   via3 70.1   0.35  via3 89.35 11.0
    via3 97.0  11.65  via3 102.0 11.0   via3 114.95 0.35
}

# Short joints of one net: the VPP straps run to both row edges so that they
# merge with the next row's, and a few metal 1 and metal 2 pieces join
# neighbouring pins and tracks: layer x1 y1 x2 y2
set patches {
    metal1 35.5   0.0  74.03  0.35
    metal1 35.5  11.65 74.03 12.0
    metal1 35.5   0.0  35.79 12.0
    li     35.56  0.0  35.73 12.0
    metal1 10.0   0.0  10.5   0.35
    metal1 10.0  11.65 10.5  12.0
    metal1 20.8   0.0  21.3   0.35
    metal1 20.8  11.65 21.3  12.0
    metal2 21.21  8.54 21.6   9.26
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

# The long tracks of the edge bands are drawn at the metal 2 minimum width,
# which halves their coupling to each other and to the straps beneath.
set band_rows {0.45 1.05 10.78 11.25 11.72}

foreach {net y x1 x2} $tracks {
    set half [expr {$y in $band_rows ? 0.07 : 0.16}]
    rect metal2 [expr {$x1 - 0.19}] [expr {$y - $half}] [expr {$x2 + 0.19}] [expr {$y + $half}]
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

# Highways, 0.3 um wide; their vias are in the plate via list
foreach {net layer y x1 x2} $highways {
    rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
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
set port_place(strobe) {metal3 0.25 6.6}
set port_place(WL)     {metal3 114.95 3.0}

set index 1
foreach net $ports {
    label_at $net {*}$port_place($net)
    port make $index
    incr index
}
label_at QP metal4 45.0 11.65
label_at QN metal3 60.0 11.0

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
