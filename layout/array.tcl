# ============================================================================
#  array.tcl    16x16 bitcell array with dummy ring, written as GDS
# ============================================================================
#  Run from the project root:
#    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/array.tcl
#  The GDS goes to $ARRAY_GDS (default build/layout/array.gds).

source [file join [file dirname [info script]] bitcell.tcl]

# ----------------------------------------------------------------------------
#  Grid
# ----------------------------------------------------------------------------
#  Grid rows and columns 0 and 17 are dummies. Grid row k holds array row
#  k - 1 and grid column j holds array column j - 1. Even grid rows are
#  flipped so that rows 0/1, 2/3, ... share a VSS edge and 1/2, 3/4, ...
#  share a bitline edge; the dummy rows turn their bitline edge outwards.

set rows    16
set columns 16
set grid_rows    [expr {$rows + 2}]
set grid_columns [expr {$columns + 2}]
set w $cell_width
set h $cell_height
set array_width  [expr {$grid_columns * $w}]
set array_height [expr {$grid_rows * $h}]

set gds_path "build/layout/array.gds"
if {[info exists env(ARRAY_GDS)]} {
    set gds_path $env(ARRAY_GDS)
}

# ----------------------------------------------------------------------------
#  Cells
# ----------------------------------------------------------------------------

draw_bitcell bitcell
draw_bitcell bitcell_dummy_row    1 0
draw_bitcell bitcell_dummy_column 0 1
draw_bitcell bitcell_dummy_corner 1 1

proc instance_name {k j} {
    global grid_rows grid_columns
    set last_row    [expr {$grid_rows - 1}]
    set last_column [expr {$grid_columns - 1}]
    set row    [expr {$k - 1}]
    set column [expr {$j - 1}]
    set side_row ""
    if {$k == 0} {
        set side_row b
    } elseif {$k == $last_row} {
        set side_row t
    }
    set side_column ""
    if {$j == 0} {
        set side_column l
    } elseif {$j == $last_column} {
        set side_column r
    }
    if {$side_row ne "" && $side_column ne ""} {
        return "Xd$side_row$side_column"
    } elseif {$side_row ne ""} {
        return "Xd$side_row$column"
    } elseif {$side_column ne ""} {
        return "Xd$side_column$row"
    }
    return "Xr${row}c${column}"
}

proc cell_type {k j} {
    global grid_rows grid_columns
    set edge_row    [expr {$k == 0 || $k == $grid_rows - 1}]
    set edge_column [expr {$j == 0 || $j == $grid_columns - 1}]
    if {$edge_row && $edge_column} {
        return bitcell_dummy_corner
    } elseif {$edge_row} {
        return bitcell_dummy_row
    } elseif {$edge_column} {
        return bitcell_dummy_column
    }
    return bitcell
}

# ----------------------------------------------------------------------------
#  Tiling
# ----------------------------------------------------------------------------

load array
box values 0 0 0 0

for {set k 0} {$k < $grid_rows} {incr k} {
    for {set j 0} {$j < $grid_columns} {incr j} {
        set flip_y [expr {$k % 2 == 0}]
        set flip_x [expr {$j % 2 == 1}]
        set orientation [lindex {0 h v 180} [expr {$flip_x + 2 * $flip_y}]]
        set child_x [expr {$flip_x ? $w : 0}]
        set child_y [expr {$flip_y ? $h : 0}]
        getcell [cell_type $k $j] $orientation child [nm $child_x] [nm $child_y] \
            parent [nm [expr {$j * $w}]] [nm [expr {$k * $h}]]
        identify [instance_name $k $j]
    }
}

# bitline x of a grid column, and wordline y of a grid row
proc bitline_x {j half} {
    global w
    set flip_x [expr {$j % 2 == 1}]
    set left [expr {$half == 0 ? 550 : $w - 750}]
    if {$flip_x} {
        set left [expr {$w - 200 - $left}]
    }
    return [expr {$j * $w + $left}]
}

proc wordline_y {k} {
    global h
    if {$k % 2 == 0} {
        return [expr {$k * $h + $h - 600}]
    }
    return [expr {$k * $h + 400}]
}

proc pin {text layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    label $text c $layer
    port make
}

# ----------------------------------------------------------------------------
#  VSS ring on metal1
# ----------------------------------------------------------------------------

set ring_inner 400
set ring_outer 1000
set right_edge [expr {$array_width + $ring_inner}]
set top_edge   [expr {$array_height + $ring_inner}]

rect metal1 -$ring_outer -$ring_outer -$ring_inner [expr {$array_height + $ring_outer}]
rect metal1 $right_edge -$ring_outer [expr {$array_width + $ring_outer}] [expr {$array_height + $ring_outer}]
rect metal1 -$ring_outer -$ring_outer [expr {$array_width + $ring_outer}] -$ring_inner
rect metal1 -$ring_outer $top_edge [expr {$array_width + $ring_outer}] [expr {$array_height + $ring_outer}]

# row VSS rails out to the ring
for {set k 1} {$k < $grid_rows} {incr k 2} {
    set y [expr {$k * $h}]
    rect metal1 -$ring_inner [expr {$y - 80}] 0 [expr {$y + 80}]
    rect metal1 $array_width [expr {$y - 80}] $right_edge [expr {$y + 80}]
}

# dummy row BL pads out to the ring
for {set j 1} {$j <= $columns} {incr j} {
    set x [bitline_x $j 0]
    rect metal1 [expr {$x - 45}] -$ring_inner [expr {$x + 245}] 0
    rect metal1 [expr {$x - 45}] $array_height [expr {$x + 245}] $top_edge
}

# dummy column bitlines to the ring at both ends
foreach j [list 0 [expr {$grid_columns - 1}]] {
    foreach half {0 1} {
        set x [bitline_x $j $half]
        rect metal2 $x -$ring_outer [expr {$x + 200}] [expr {$array_height + $ring_outer}]
        rect via1   $x -900 [expr {$x + 200}] -700
        rect via1   $x [expr {$top_edge + 300}] [expr {$x + 200}] [expr {$top_edge + 500}]
    }
}

pin VSS metal1 -$ring_outer -$ring_outer -$ring_inner -$ring_inner

# ----------------------------------------------------------------------------
#  VDDA strap on metal2 at the right
# ----------------------------------------------------------------------------

set strap_left  [expr {$array_width + 1300}]
set strap_right [expr {$array_width + 1900}]
rect metal2 $strap_left -$ring_outer $strap_right [expr {$array_height + $ring_outer}]
for {set k 0} {$k <= $grid_rows} {incr k 2} {
    set y [expr {$k * $h}]
    rect metal3 $array_width [expr {$y - 100}] $strap_right [expr {$y + 100}]
    rect via2 [expr {$strap_left + 200}] [expr {$y - 100}] [expr {$strap_left + 400}] [expr {$y + 100}]
}
pin VDDA metal2 $strap_left -$ring_outer $strap_right -$ring_inner

# ----------------------------------------------------------------------------
#  Bitline and wordline pins
# ----------------------------------------------------------------------------

for {set column 0} {$column < $columns} {incr column} {
    set j [expr {$column + 1}]
    foreach half {0 1} name [list BL$column BLB$column] {
        set x [bitline_x $j $half]
        pin $name metal2 $x -1600 [expr {$x + 200}] 0
    }
}

for {set row 0} {$row < $rows} {incr row} {
    set y [wordline_y [expr {$row + 1}]]
    pin WL$row metal3 -1600 $y 0 [expr {$y + 200}]
}

# ----------------------------------------------------------------------------
#  Output
# ----------------------------------------------------------------------------

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
