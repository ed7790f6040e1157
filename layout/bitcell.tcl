# ============================================================================
#  bitcell.tcl    6T bitcell and its dummy variants in Magic
# ============================================================================
#  Coordinates are in nm. The cell is W x H with its origin at the lower left.
#  The VSS edge (y = 0) and the bitline edge (y = H) are shared with the
#  mirrored rows below and above, and the wordline edges (x = 0, x = W) with
#  the mirrored columns beside it, so shapes on an edge are drawn whole and
#  overlap the neighbour's copy.

# ----------------------------------------------------------------------------
#  Cell size
# ----------------------------------------------------------------------------

set cell_width  4400
set cell_height 1280

# ----------------------------------------------------------------------------
#  Drawing helpers
# ----------------------------------------------------------------------------

proc nm {value} {
    return [format "%.3fum" [expr {$value / 1000.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    paint $layer
}

# paints a shape and its mirror image about the vertical centre line
proc pair {layer x1 y1 x2 y2} {
    global cell_width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$cell_width - $x2}] $y1 [expr {$cell_width - $x1}] $y2
}

proc tag {text layer x y} {
    box values [nm $x] [nm $y] [nm $x] [nm $y]
    label $text c $layer
}

# ----------------------------------------------------------------------------
#  Bitcell
# ----------------------------------------------------------------------------
#  dummy_row    no via to the bitlines, Q, wordline and both bitline pads
#               tied to VSS
#  dummy_column own n-well tied to the bitline pads, no via to the VDDA rail
#  both         corner with its bitline vias kept and no wordline ties

proc draw_bitcell {name {dummy_row 0} {dummy_column 0}} {
    global cell_width cell_height
    set w $cell_width
    set h $cell_height

    load $name
    box values 0 0 0 0

    # wells
    rect nwell 1170 -120 [expr {$w - 1170}] [expr {$h + 660}]

    # device sizes as in the cell schematic, where the retention margin sets them

    # NMOS strip: pull-down 0.30 wide, access 0.15 wide on its outer side
    pair ndiff  500 -150  800  660
    pair ndiff  500  660  650 1130
    pair ndiff  500 1130  800 [expr {$h + 150}]

    # PMOS strip: pull-up 0.15 wide, widened at both contacts
    pair pdiff 1540  190 1840  490
    pair pdiff 1540  490 1690 1130
    pair pdiff 1540 1130 1840 [expr {$h + 150}]

    # substrate tie on the wordline edge, well tie between the pull-ups;
    # both are 0.7 um long so that their implant areas meet pSD.k and pSD.l
    rect psd  -150 -350  150  350
    rect psd [expr {$w - 150}] -350 [expr {$w + 150}] 350
    rect nsd [expr {$w / 2 - 150}] [expr {$h - 350}] [expr {$w / 2 + 150}] [expr {$h + 350}]

    # pull-down and pull-up gate with its link and contact pad
    pair poly  320  190 1290  320
    pair poly 1160  190 1290 1060
    pair poly 1160  560 1870 1060
    pair poly 1165  750 1465 1060

    # access gate, run out to the shared wordline contact
    pair poly -150  930  830 1060
    rect poly -150  845  150 1145
    rect poly [expr {$w - 150}] 845 [expr {$w + 150}] 1145

    # diffusion and poly contacts
    pair ndc   570  -80  730   80
    pair ndc   570  430  730  590
    pair ndc   570 1200  730 1360
    pair pdc  1610  260 1770  420
    pair pdc  1610 1200 1770 1360
    pair pc   1235  820 1395  980
    rect pc    -80  915   80 1075
    rect pc [expr {$w - 80}] 915 [expr {$w + 80}] 1075
    rect psc   -80  -80   80   80
    rect psc [expr {$w - 80}] -80 [expr {$w + 80}] 80
    rect nsc [expr {$w / 2 - 80}] [expr {$h - 80}] [expr {$w / 2 + 80}] [expr {$h + 80}]

    # metal1: VSS rail, storage nodes, gate pads
    rect metal1 -145 -80 [expr {$w + 145}] 80
    pair metal1  520  430 1820  590
    pair metal1 1560  260 1820  590
    pair metal1  960  795 1460 1005

    # metal1: bitline pads and the VDDA bar over both pull-ups and the tie
    pair metal1  505 1120  795 1440
    rect metal1 1560 1200 [expr {$w - 1560}] 1360
    pair metal1 1755 1175 2045 1385

    # metal1: wordline pads
    rect metal1 -145 840 145 1160
    rect metal1 [expr {$w - 145}] 840 [expr {$w + 145}] 1160

    # cross-coupling: Q to the right gate on metal1, QB to the left gate on
    # metal2; the two must cross, so this is the one place the halves differ
    rect metal1 1640  590 1820  980
    rect metal1 1640  820 [expr {$w - 1170}] 980
    rect via1   1215  800 1415 1000
    rect via1 [expr {$w - 1790}] 305 [expr {$w - 1590}] 505
    rect metal2 1215  305 1415 1045
    rect metal2 1215  305 [expr {$w - 1545}] 505

    # bitlines
    pair metal2 550 -145 750 [expr {$h + 145}]
    if {!$dummy_row || $dummy_column} {
        pair via1 550 1180 750 1380
    }

    # wordline stack down to the access gates
    rect via1   -100  895  100 1095
    rect via1 [expr {$w - 100}] 895 [expr {$w + 100}] 1095
    rect metal2 -145  355  145 1140
    rect metal2 [expr {$w - 145}] 355 [expr {$w + 145}] 1140
    rect via2   -100  400  100  600
    rect via2 [expr {$w - 100}] 400 [expr {$w + 100}] 600
    rect metal3 -145 400 [expr {$w + 145}] 600

    # VDDA stack up to the rail
    pair via1   1800 1180 2000 1380
    rect metal2 1755 1180 [expr {$w - 1755}] 1380
    if {!$dummy_column} {
        rect via2 [expr {$w / 2 - 100}] 1180 [expr {$w / 2 + 100}] 1380
    }
    rect metal3 0 1180 $w 1380

    # dummy ties
    # A dummy row cell shares the edge row's n-well, so it sits on VDDA. Q is
    # strapped to the VSS rail, which leaves the cell one state at any rail.
    # The wordline pads are strapped to the rail and carry the bitline pads.
    # Only the rail is drawn on the VSS edge, so the edge row keeps the
    # neighbours of an inner row.
    if {$dummy_row && !$dummy_column} {
        rect metal1  550    0  750  430
        pair metal1 -145    0  145 1385
        pair metal1  145 1175  505 1385
    }
    if {$dummy_column} {
        pair metal1 795 1200 1560 1360
    }

    # storage node labels, so the flat extraction names them
    tag Q  metal1 1000 510
    tag QB metal1 [expr {$w - 1000}] 510
}
