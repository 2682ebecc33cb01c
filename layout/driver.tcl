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
# to edge at the same x. The deep n-well, its ring, the VPP stripe and the tap
# strips at both edges continue into the next row. The VPP stripe and the
# 1.8 V n-wells reach 0.4 um past the edge to enclose their taps, the deep
# n-well 0.29 um and its ring's n-well 0.69 um. The other n-wells end above
# their devices, inside the row.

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
    pos_p1       pfet_01v8       1     0.5    1.445  1.8
        {pos_work_b strobe park_pos}
        {pos_work VDD pos_pmid pos_work_b}
    pos_p2       pfet_01v8       1     0.5    4.405  1.8
        {en_pos}
        {VDD pos_pmid}
    pos_nl       nfet_01v8       0.65  0.5    6.695  2.4
        {pos_work_b park_pos strobe en_pos}
        {pos_work HVGND pos_work_b pos_nmid HVGND}

    pos_input    nfet_g5v0d10v5  2     0.5   11.335  1.3
        {< pos_work QP QP pos_work pos_work_b pos_work_b >}
        {HVGND HVGND pos_q3 pos_q1 pos_q3 HVGND pos_q2 HVGND HVGND}
    pos_q3_hold  nfet_g5v0d10v5  0.5   0.5   12.3    5.9
        {pos_work_b}
        {pos_q3 QP}
    out_mnw      nfet_g5v0d10v5  2.5   0.5   11.335  7.3
        {QP QP QP QP QP QP QP QP}
        {out_x HVGND out_x HVGND out_x HVGND out_x HVGND out_x}
    pos_hold     nfet_g5v0d10v5  0.5   0.5   18.4    6.5
        {pos_work_b park_pos}
        {VPP QP HVGND}
    pos_out_n    nfet_g5v0d10v5  3     0.5   20.95   7.0
        {pos_q2 pos_q2}
        {QP HVGND QP}

    pos_mirror   pfet_g5v0d10v5  2     0.5   25.47   1.4
        {< pos_q1 pos_q1 pos_q1 pos_q1 pos_q1 pos_q1 >}
        {VPP VPP pos_q2 VPP pos_q1 VPP pos_q2 VPP VPP}
    pos_keeper   pfet_g5v0d10v5  0.5   2     25.47   5.0
        {QP pos_q2}
        {pos_q2 VPP pos_q1}
    pos_out_p    pfet_g5v0d10v5  3     0.5   25.47   6.5
        {pos_q2 pos_q2}
        {QP VPP QP}
    out_hold     pfet_g5v0d10v5  1     0.5   28.5    8.3
        {VISO}
        {out_x HVGND}

    out_mne      nfet_g5v0d10v5  5     0.5   34.635  2.0
        {VISO QN QN VISO VISO QN QN VISO}
        {out_x WL VBOT WL out_x WL VBOT WL out_x}

    neg_mirror   nfet_g5v0d10v5  1     0.5   44.065  2.75
        {< neg_set neg_diode neg_diode neg_diode neg_diode neg_set >}
        {VNN neg_reset neg_diode VNN neg_set VNN neg_diode neg_reset VNN}
    neg_casc_b   nfet_g5v0d10v5  2     0.5   50.975  2.0
        {VMID VMID}
        {neg_dset neg_set neg_dset}
    neg_out_n    nfet_g5v0d10v5  3     0.5   53.145  2.0
        {neg_latch neg_latch}
        {QN VNN QN}
    neg_casc_c   nfet_g5v0d10v5  2     0.5   55.315  2.0
        {VMID VMID}
        {neg_dreset neg_reset neg_dreset}
    neg_keeper   nfet_g5v0d10v5  0.5   4     44.065  7.6
        {neg_reset neg_set}
        {neg_set VNN neg_reset}
    neg_latch_n  nfet_g5v0d10v5  1.5   0.5   53.235  6.6
        {< neg_reset neg_reset neg_set neg_set neg_set neg_set neg_reset neg_reset >}
        {VNN VNN neg_latchb VNN neg_latch VNN neg_latch VNN neg_latchb VNN VNN}

    neg_hold_s   nfet_g5v0d10v5  2.5   1.6   64.495  1.8
        {neg_dset}
        {HVGND HVGND}
    neg_hold_r   nfet_g5v0d10v5  2.5   1.6   64.495  6.3
        {neg_dreset}
        {HVGND HVGND}

    neg_input    pfet_g5v0d10v5  2     0.5   69.275  1.77
        {< neg_work neg_work neg_workb neg_workb neg_workb neg_workb neg_work neg_work >}
        {VDD VDD neg_dreset VDD neg_dset VDD neg_dset VDD neg_dreset VDD VDD}
    neg_latch_p  pfet_g5v0d10v5  0.5   0.5   69.275  8.3
        {< neg_latch neg_latch neg_latchb neg_latchb neg_latchb neg_latchb neg_latch neg_latch >}
        {HVGND HVGND neg_latchb HVGND neg_latch HVGND neg_latch HVGND neg_latchb HVGND HVGND}
    neg_out_p    pfet_g5v0d10v5  3     0.5   77.765  5.9
        {neg_latch neg_latch neg_latch neg_latch}
        {QN HVGND QN HVGND QN}

    neg_p1       pfet_01v8       2     0.5   85.345  2.3
        {neg_workb strobe park_neg}
        {neg_work VDD neg_pa neg_workb}
    neg_p2       pfet_01v8       2     0.5   88.305  2.3
        {en_neg}
        {VDD neg_pa}
    neg_nl       nfet_01v8       1     0.5   90.695  2.9
        {neg_workb park_neg strobe en_neg}
        {neg_work HVGND neg_workb neg_na HVGND}

    out_mpw      pfet_g5v0d10v5  5     0.5   96.665  1.6
        {QP QP QP QP QP QP}
        {WL VTOP WL VTOP WL VTOP WL}
    out_mpe      pfet_g5v0d10v5  5     0.5  101.995  1.6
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
#
# The ring lies 1.03 um inside the deep n-well's edge (nwell.5a), and p-taps
# and 5 V n-diffusion keep 0.43 um from it (hvdifftap.18, .20, .24). The deep
# n-well therefore reaches past each row edge, where it merges with the next
# row's, and the VBOT p-tap ring has no column beside the divider.
#
# The HVGND column beside the holds is 0.47 um wide, so that its thick-oxide
# layer ends flush with that of the tap bands. Magic widens the layer of a
# narrower column past the bands, and the step leaves a notch between rows.
#
# The 1.8 V diffusion and taps of both input gates end at least 0.4 um short
# of the HVGND tap columns beside them. Magic grows the thick-oxide implant of
# such a narrow column to 0.84 um, 0.215 um past the tap, and diff/tap.23 keeps
# 1.8 V diffusion 0.18 um from it, which Magic's rules and the manufacturing
# deck do not check against a tap.

set deep_nwell {32.25 -0.29 63.52 12.29}

set wells {
    nwell   0.4   -0.4     6.21   6.59
    nwell  24.31  -0.4    33.28  12.4
    nwell  31.85  -0.69   63.92   0.74
    nwell  31.85  11.26   63.92  12.69
    nwell  41.87  -0.4    42.71  12.4
    nwell  62.49  -0.4    63.92  12.4
    nwell  68.12   0.22   82.15   9.35
    nwell  84.3   -0.4    90.15   8.59
    nwell  95.51   0.22  115.8    8.99
}

set taps {
    ntap_lv  VDD      0.58   0.00    0.99   6.41
    ntap_lv  VDD      5.62   0.00    6.03   6.41
    ntap_lv  VDD      0.58   0.00    6.03   0.41
    ntap_lv  VDD      0.58   6.00    6.03   6.41
    ptap_lv  HVGND    6.59   0.00   10.0    0.41
    ptap_lv  HVGND    6.59  11.59   10.0   12.00

    ptap     HVGND   10.4    0.00   10.81  12.00
    ptap     HVGND   10.4    0.00   23.88   0.41
    ptap     HVGND   10.4   11.59   23.88  12.00
    ptap     HVGND   23.47   0.00   23.88  12.00

    ntap     VPP     24.64   0.00   25.05  12.00
    ntap     VPP     24.64   0.00   63.29   0.41
    ntap     VPP     24.64  11.59   63.29  12.00

    ptap     VBOT    33.71   1.17   34.12  10.83
    ptap     VBOT    33.71   1.17   41.44   1.58
    ptap     VBOT    33.71  10.42   41.44  10.83

    ptap     VNN     43.14   1.17   43.55  10.83
    ptap     VNN     61.65   1.17   62.06  10.83
    ptap     VNN     43.14   1.17   62.06   1.58
    ptap     VNN     43.14  10.42   62.06  10.83

    ptap     HVGND   64.44   0.00   67.37   0.41
    ptap     HVGND   64.44  11.59   67.37  12.00
    ptap     HVGND   66.9    0.00   67.37  12.00

    ntap     VDD     68.45   0.55   68.86   9.00
    ntap     VDD     81.4    0.55   81.81   9.00
    ntap     VDD     68.45   0.55   81.81   0.96

    ptap     HVGND   82.94   0.00   83.35  12.00

    ntap_lv  VDD     84.48   0.00   84.89   8.41
    ntap_lv  VDD     89.56   0.00   89.97   8.41
    ntap_lv  VDD     84.48   0.00   89.97   0.41
    ntap_lv  VDD     84.48   8.00   89.97   8.41
    ptap_lv  HVGND   90.49   0.00   94.03   0.41
    ptap_lv  HVGND   90.49  11.59   94.03  12.00
    ptap     HVGND   94.45   0.00   94.86  12.00

    ntap     VTOP    95.84   0.55   96.25   8.66
    ntap     VTOP   115.06   0.55  115.47   8.66
    ntap     VTOP    95.84   0.55  115.47   0.96
    ntap     VTOP    95.84   8.25  115.47   8.66
}

# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------
# Tracks run on metal 2 along the row and risers on metal 3 across it; a via
# is placed wherever a track meets a pin, strap or riser of its own net. The
# track order keeps every complementary pair (work and work_b, q1 and q2, set
# and reset, dset and dreset, latch and latchb) apart or behind a quiet net.
# The bands along both row edges are kept for the nets that cross the row:
# HVGND and VISO on metal 2 at the bottom, strobe and VDD on metal 2 at the top.
#
# net  y  x from  x to

set tracks {
    pos_work     0.95    1.445   11.3
    pos_work_b   1.45    3.815    8.375
    pos_nmid     1.95    7.7      9.9
    pos_pmid     2.05    3.025    5.195
    VDD          2.55    0.6      5.95
    HVGND        2.72    7.485   10.6
    pos_work_b   3.75    1.84    17.9
    strobe       4.35    0.25     8.77
    park_pos     4.95    2.9      9.1
    en_pos       5.55    1.9      9.56

    HVGND        0.45   10       67
    VISO         1.05   33.1     82.32
    strobe      10.75    0.25    84.15
    VDD         11.45    0.6     68.75

    pos_q2       1.7    16.075   30.21
    pos_q3       2.3    12.915   14.495
    HVGND        2.3    15.285   23.7
    pos_q1       2.9    13.705   28.63
    pos_work     4.35   11.3     14.89
    QP           4.95   13.31    14.75
    pos_q3       5.45   12.3     13.7
    QP           6.1    13.09    26.615
    VPP          6.7    18.4     26.4
    pos_work_b   6.95   12.695   12.9
    out_x        8.0    11.335   32.3
    QP           8.55   14.75    27.05
    HVGND        9.1    10.6     29.29
    park_pos     9.7     9.1     19.6
    QP          10.2    11.73    17.26
    pos_work_b  10.3    17.9     18.9
    pos_q2      10.3    21.3     26.655

    VPP          2.3    24.7     31.79
    pos_q1       4.3    26.655   30.605
    pos_q2       4.75   23.7     25.47
    VPP          5.25   24.7     27.76
    pos_q2       7.5    23.7     28.905
    VISO        10.3    28.895   33.1

    VBOT         2.6    33.9     41.675
    out_x        4.0    32.3     40.96
    WL           5.4    35.43    40.17
    VISO         7.85   33.1     40.565
    QN           8.45   35.825   41.1

    neg_diode    1.9    45.645   48.805
    neg_dset     1.95   50.975   74.015
    neg_reset    2.45   44.855   56.105
    VNN          3.0    43.35    62.25
    neg_set      3.55   47.225   54.35
    neg_dreset   3.55   55.315   75.595
    QN           4.3    53.145   54.725
    neg_diode    4.7    46.04    48.41
    VMID         4.85   51.37    60.75
    neg_set      5.3    43.9     49.2
    neg_latch    5.85   53.54    55.05
    VNN          5.9    43.35    48.5
    neg_reset    6.5    49.5     52.95
    neg_latchb   6.85   54.815   76.4
    VNN          7.35   53.235   62.25
    neg_latch    7.85   55.05    74.805
    neg_reset    8.95   46.21    52.95
    neg_set      8.95   54.35    58.37
    VNN          9.55   43.35    62.25
    neg_set     10.15   49.1     50.5
    neg_reset   10.15   52.95    59.95

    HVGND        2.75   64.49    67.35
    neg_dset     4.65   63.8     65.44
    HVGND        7.35   64.49    83.12
    neg_dreset   9.2    65.44    66.9

    VDD          2.75   68.55    77.175
    neg_work     4.4    70.46    93.7
    VDD          5.0    68.75    91.3
    neg_workb    5.6    72.04    91.09
    QN           6.5    77.765   80.925
    neg_latch    9.25   70.15    80.53
    HVGND        9.75   67       77.2
    neg_latchb  10.25   72.04    76.4

    neg_work     0.95   85.345   93.7
    neg_workb    1.55   87.715   92.275
    neg_na       2.15   78.8     93.8
    neg_pa       2.7    86.925   89.095
    VDD          3.3    84.5     89.85
    HVGND        3.4    91.485   94.5
    strobe       6.35   84.15    92.67
    park_neg     6.95   87.32    91.88
    en_neg       7.55   87.9     93.46

    VTOP         2.3    96.04   101.405
    HVGND        3.4    94.5    114.635
    out_y        3.9    96.86   113.845
    WL           5.1    96.665  115.91
    QP           7.25   97.06   101.01
    QN           7.25  102.39   114.24
    VISO         9.0    82.32    95.3
    VISO         7.85   95.3    114.24
}

# Risers on metal 3: net  x  y from  y to
set risers {
    strobe       84.15  6.35  10.75
    neg_workb    90.35  1.55   5.6
    neg_work     93.7   0.95   4.4
    neg_na       78.8   2.15   2.5
    strobe        0.25  4.35  10.75
    pos_work_b    6.45  1.45   3.75
    pos_nmid      7.7   1.95   3.0
    park_pos      9.1   4.95   9.7
    pos_work     11.3   0.95   4.35

    pos_work_b   12.9   3.75   6.95
    pos_q3       13.7   2.3    5.45
    QP           14.75  4.95  10.2
    pos_work_b   17.9   3.75  10.3
    pos_q2       23.7   1.7   10.3
    QP           26.2   8.55  11.65
    pos_q1       27.2   2.9    4.3

    out_x        32.3   4.0    8.0
    WL           37.5   0.35   5.4
    QN           41.1   8.45  11.0

    neg_diode    46.6   1.9    4.7
    neg_set      49.1   3.55  10.15
    neg_reset    52.95  2.45  10.15
    QN           53.65  4.3   11.0
    neg_set      54.35  3.55   8.95
    neg_latch    55.05  5.85   7.85

    neg_latchb   63.05  1.5    6.85
    neg_dset     63.8   1.95   4.65
    neg_dreset   66.9   3.55   9.2

    neg_latch    70.15  7.85   9.25
    neg_latchb   76.4   6.85  10.25
    QN           78.95  6.5   11.0

    out_y        96.86  3.9    8.5
    VISO         95.3   7.85   9.0
    QP           97.96  7.25  11.65
    QN          102.96  7.25  11.0
    WL          115.91  0.35   5.1
}

# Shared nets, metal 3 from edge to edge: net  x
set buses {
    VDD        1.05
    en_pos     1.9
    park_pos   2.9
    HVGND     10.6
    VPP       24.85
    VISO      33.1
    VBOT      33.9
    VMID      60.75
    VNN       62.25
    VDD       68.75
    VISO      82.32
    HVGND     83.12
    VDD       84.95
    en_neg    87.9
    park_neg  88.9
    HVGND     94.5
    VTOP      96.04
}

# The three nets that cross the deep n-well run in the row's edge bands, QN
# and QP at the top and WL at the bottom. They are metal 4 except under the QN
# capacitor, whose plate rules keep other metal 4 1.34 um away, where they
# drop to metal 3 between the buses: net  layer  y  x from  x to
set highways {
    QP  metal4  11.65  26     42.6
    QP  metal3  11.65  42.6   60
    QP  metal4  11.65  60     98.16
    QN  metal3  11.0   41.1   59.4
    QN  metal4  11.0   59.4  103.16
    WL  metal3   0.35  37.5   59.3
    WL  metal4   0.35  59.3  116.11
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
    pos_nmid_cap   pos_nmid    HVGND   3    3     11.6   1.5
    pos_q2_cap     pos_q2      VPP     4    4     26.7   1.8
    pos_out_cap    QP          VPP     4    4     35.5   2.0
    neg_cap        QN          VNN    11.3  8.85  44.4   2.3
    neg_latch_cap  neg_latchb  VNN     5    5     62.6   3.5
    neg_na_cap     neg_na      HVGND   3    3     78     4.6
    out_y_cap      out_y       HVGND  13.7  7.6   98.96  1.85
}

# Extra plate metal: layer x1 y1 x2 y2
set plates {
    metal4  10.4   2.5  11.3    3.5
    metal5   7.2   2.2  12.2    3.8
    metal4  24.65  5.3  26.4    6.2
    metal4  33.7   1.6  35.2    6.2
    metal5  23.2   3.0  27.4    4.6
    metal5  36.7   5.0  38.3   11.8
    metal5  40.3   8.7  45     10.3
    metal4  58.7   4.0  62.3    5.0
    metal5  62.68  0.7  64.28   4.2
    metal5  78.08  1.7  79.68   5.0
    metal4  84     4.2  98.7    5.0
    metal5  96.06  7.7  99.56   9.3
}

# Plate and highway vias: kind x y
set plate_vias {
    via3   7.70  3.00    via4   8.00  3.00    via1  10.00  0.45
    via3  10.60  3.00    via1  20.00  0.45    via3  23.70  3.80
    via4  23.80  3.80    via3  24.85  5.75    via3  26.20 11.65
    via4  37.50 11.00    via4  41.10  9.50    via3  41.10  9.50
    via3  42.60 11.65    via3  59.30  0.35    via3  59.40 11.00
    via3  60.00 11.65    via3  62.25  4.50    via3  63.05  1.50
    via4  63.40  1.50    via1  66.20  0.45    via4  78.80  2.50
    via3  78.80  2.50    via3  78.95 11.00    via3  83.12  6.00
    via3  94.50  4.60    via4  96.86  8.50    via3  96.86  8.50
    via3  97.96 11.65    via3 102.96 11.00    via3 115.91  0.35
}

# Short joints of one net: the VPP straps run to both row edges so that they
# merge with the next row's, and a few metal 1 and metal 2 pieces join
# neighbouring pins and tracks: layer x1 y1 x2 y2
set patches {
    metal1  24.7    0.0   63.23   0.35
    metal1  24.7   11.65  63.23  12.0
    metal1  24.7    0.0   24.99  12.0
    li      24.76   0.0   24.93  12.0
    metal1  93.9    0.0   94.55   0.35
    metal1  93.9   11.65  94.55  12.0
    metal1   9.9    0.0   10.5    0.35
    metal1   9.9   11.65  10.5   12.0
    metal2  10.41   8.54  10.8    9.26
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
# which widens the gaps between them from 0.15 to 0.33 um.
set band_rows {0.45 1.05 10.75 11.45}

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

# Highways, 0.3 um wide, with their vias in the plate via list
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
set port_place(WL)     {metal3 115.91 3.0}

set index 1
foreach net $ports {
    label_at $net {*}$port_place($net)
    port make $index
    incr index
}
label_at QP metal4 34.2 11.65
label_at QN metal3 49.2 11.0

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
