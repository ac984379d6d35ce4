# cap_array drawn from cap_mim_m3_1 units on one grid (Magic, sky130A)

# Placement, top row first: one token for each grid cell
#   c3 c2 c1 c0   coarse units on vtop, bottom plate on bc3 .. bc0 (c0 is the terminator)
#   f7 f6 f5 f4   fine units on vtop, bottom plate on bf7 .. bf4
#   x3 x2 x1 x0   fine units on vx, bottom plate on bf3 .. bf0
#   br            bridge, top plate on vx, bottom plate on vtop
#   ho            hold unit, top plate on vhold, bottom plate on vss
#   dd            dummy, both plates on vss
#   --            empty
set grid {
    {dd dd dd dd dd dd dd dd dd dd dd dd dd dd dd dd dd dd dd dd dd dd}
    {dd ho ho ho ho dd dd dd dd dd dd dd c3 c2 c3 c0 f5 c0 c3 c2 c3 dd}
    {dd ho ho ho ho dd x3 x2 x3 x1 dd dd c2 c3 c2 c3 f7 c3 c2 c3 c2 dd}
    {dd ho ho ho ho dd x3 x1 x3 x2 dd dd c3 c2 c3 c0 f7 c0 c3 c2 c3 dd}
    {dd ho ho ho ho dd x3 x2 x3 x3 dd dd c1 c3 c1 c3 f6 c3 c1 c3 c1 dd}
    {dd ho ho ho ho dd x2 x3 x0 dd br dd dd f7 f7 f6 f4 f6 f7 f7 dd dd}
    {dd ho ho ho ho dd dd dd dd dd dd dd c1 c3 c1 c3 f6 c3 c1 c3 c1 dd}
    {dd ho ho ho ho dd -- -- -- -- -- dd c3 c2 c3 c0 f7 c0 c3 c2 c3 dd}
    {dd ho ho ho ho dd -- -- -- -- -- dd c2 c3 c2 c3 f7 c3 c2 c3 c2 dd}
    {dd dd dd dd dd dd -- -- -- -- -- dd c3 c2 c3 c0 f5 c0 c3 c2 c3 dd}
    {-- -- -- -- -- -- -- -- -- -- -- dd dd dd dd dd dd dd dd dd dd dd}
}

# token: top plate, bottom plate
array set plates {
    c3 {vtop bc3}  c2 {vtop bc2}  c1 {vtop bc1}  c0 {vtop bc0}
    f7 {vtop bf7}  f6 {vtop bf6}  f5 {vtop bf5}  f4 {vtop bf4}
    x3 {vx bf3}    x2 {vx bf2}    x1 {vx bf1}    x0 {vx bf0}
    br {vx vtop}   ho {vhold vss}  dd {vss vss}
}

# bottom-plate buses below the array, top to bottom; vss lies lowest, over the substrate tap
set buses {bc3 bc2 bc1 bc0 bf7 bf6 bf5 bf4 bf3 bf2 bf1 bf0 vss}

# Each top-plate net joins its straps on metal5 over the gaps right of these columns. vtop has a
# bar over every gap of its block, so that every vtop unit sees the same metal5 on both sides.
array set bar_gaps {vtop {11 12 13 14 15 16 17 18 19 20} vx 6 vhold 2}
set vtop_pin_gap 11

# how far a strap reaches past the last unit of its run: vtop's carries a via4 at the gap's centre
array set stub {vtop 3.29 vx 2.85 vhold 2.85}

# Under the DAC block (these columns, its ring included) metal2 is a vss sheet over the bottom-plate
# tracks, so that vtop's fringe reaches no track. Elsewhere each cell has a metal2 plate on its own
# bottom net, which takes vx's fringe that would otherwise land on the substrate.
set sheet_columns {11 21}

# Bridge side (um). The bridge is sized for all that vx carries, Cb = (15u + p)/15. In the tt
# extraction every unit carries its own fringe (1.41 fF on vx, 1.22 fF on vtop) and vx another
# p = 6.9 fF, almost all to vss. The bridge then needs 21.5 fF with its own 1.3 fF of fringe,
# 0.37 fF more than a unit. The kit gives 2 fF/um2 over (side + 0.15 um)^2, so 20.22 fF is a
# 3.03 um square. xschem/gen_cap_array.py carries the same side.
set bridge_side 3.03

# grid pitch and the track slots under a column (um)
set pitch 5.4
set slots {-1.35 -0.85 -0.35 0.15 0.65 1.15}

set out [expr {[info exists env(CAP_ARRAY_GDS)] ? $env(CAP_ARRAY_GDS) : "build/layout/cap_array.gds"}]

# Coordinates are in um, placed in Magic's internal units of 5 nm.
proc place {x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round($v * 200)}}]
}

proc rect {layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

load cap_array -silent
snap internal
set rows [llength $grid]
set columns [llength [lindex $grid 0]]
set half [expr {$pitch / 2}]

proc token {column row} {
    global grid rows
    return [lindex $grid [expr {$rows - 1 - $row}] $column]
}

# units
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set t [token $column $row]
        if {$t eq "--"} continue
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        set plate [expr {($t eq "br" ? $bridge_side : 3.0) / 2}]
        rect mimcap [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $plate}] [expr {$y + $plate}]
        rect mimcc [expr {$x - 1.3}] [expr {$y - 1.3}] [expr {$x + 1.3}] [expr {$y + 1.3}]
        rect m4 [expr {$x - 1.305}] [expr {$y - 1.305}] [expr {$x + 1.305}] [expr {$y + 1.305}]
        rect m3 [expr {$x - 1.7}] [expr {$y - 1.7}] [expr {$x + 1.7}] [expr {$y + 1.7}]
        rect m3 [expr {$x - 2.28}] [expr {$y - 0.6}] [expr {$x - 1.7}] [expr {$y + 0.6}]
        rect via2 [expr {$x - 2.2}] [expr {$y - 0.5}] [expr {$x - 1.92}] [expr {$y - 0.22}]
        if {$column < [lindex $sheet_columns 0] || $column > [lindex $sheet_columns 1]} {
            rect m2 [expr {$x - 2.55}] [expr {$y - 2.55}] [expr {$x + 2.55}] [expr {$y + 2.55}]
        }
        # A dummy's plates meet through a tab on its lower side, clear of the straps in the gaps.
        if {$t eq "dd"} {
            rect m3 [expr {$x - 0.3}] [expr {$y - 2.28}] [expr {$x + 0.3}] [expr {$y - 1.7}]
            rect via3 [expr {$x - 0.16}] [expr {$y - 2.2}] [expr {$x + 0.16}] [expr {$y - 1.88}]
            rect m4 [expr {$x - 0.165}] [expr {$y - 2.205}] [expr {$x + 0.165}] [expr {$y - 1.3}]
        }
    }
}

# top-plate straps on metal4, one for each run of units on one net in a row
set strap_rows(vtop) {}
set strap_rows(vx) {}
set strap_rows(vhold) {}
array set vias {vtop {} vx {} vhold {}}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch}]
    set column 0
    while {$column < $columns} {
        set t [token $column $row]
        if {$t in {-- dd br}} {
            incr column
            continue
        }
        set net [lindex $plates($t) 0]
        set first $column
        while {$column + 1 < $columns && [token [expr {$column + 1}] $row] ni {-- dd br}
               && [lindex $plates([token [expr {$column + 1}] $row]) 0] eq $net} {
            incr column
        }
        set reach $stub($net)
        rect m4 [expr {$first * $pitch - $reach}] [expr {$y - 0.6}] [expr {$column * $pitch + $reach}] [expr {$y + 0.6}]
        foreach gap $bar_gaps($net) {
            if {$gap >= $first - 1 && $gap <= $column} {
                lappend strap_rows($net) $row
                lappend vias($net) $gap $row
            }
        }
        incr column
    }
}

# metal5 bars across the straps
foreach net {vtop vx vhold} {
    foreach {gap row} $vias($net) {
        set x [expr {$gap * $pitch + $half}]
        set y [expr {$row * $pitch}]
        rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    }
    # vtop's bars run on to the middle of the dummy rows, so that the first and last rows of units
    # see them on both sides too.
    set rows_used [lsort -integer $strap_rows($net)]
    set reach [expr {$net eq "vtop" ? $pitch : 0.8}]
    set bottom($net) [expr {[lindex $rows_used 0] * $pitch - $reach}]
    set top($net) [expr {[lindex $rows_used end] * $pitch + $reach}]
    foreach gap $bar_gaps($net) {
        set x [expr {$gap * $pitch + $half}]
        rect m5 [expr {$x - 0.8}] $bottom($net) [expr {$x + 0.8}] $top($net)
    }
    set bar_x($net) [expr {[lindex $bar_gaps($net) 0] * $pitch + $half}]
}
set bar_x(vtop) [expr {$vtop_pin_gap * $pitch + $half}]
set left_edge [expr {-$half}]
set top_edge [expr {($rows - 1) * $pitch + $half}]

# vtop, vx and vhold all leave at the top edge, which faces the reset switch
set x $bar_x(vtop)
rect m5 [expr {$x - 0.8}] $top(vtop) [expr {$x + 0.8}] $top_edge
pin vtop m5 [expr {$x - 0.8}] [expr {$top_edge - 0.8}] [expr {$x + 0.8}] $top_edge

# vhold leaves at the top edge too, on its bar over the gap between two dummies
set x $bar_x(vhold)
rect m5 [expr {$x - 0.8}] $top(vhold) [expr {$x + 0.8}] $top_edge
pin vhold m5 [expr {$x - 0.8}] [expr {$top_edge - 0.8}] [expr {$x + 0.8}] $top_edge

# bridge, found in the grid
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[token $column $row] eq "br"} {
            set bridge_x [expr {$column * $pitch}]
            set bridge_y [expr {$row * $pitch}]
            set bridge_column $column
            set bridge_row $row
        }
    }
}
set x $bridge_x
set y $bridge_y

# The bridge's top plate reaches vx up the gap on its west side, to the strap of the row above,
# so that vx crosses no dummy.
rect m4 [expr {$x - 2.85}] [expr {$y - 0.6}] [expr {$x - 1.305}] [expr {$y + 0.6}]
rect m4 [expr {$x - 2.85}] $y [expr {$x - 2.45}] [expr {$y + $pitch}]

# vx leaves at the top edge on its own bar, which crosses the cluster's top ring between two dummies
set x $bar_x(vx)
rect m5 [expr {$x - 0.8}] $bottom(vx) [expr {$x + 0.8}] $top_edge
pin vx m5 [expr {$x - 0.8}] [expr {$top_edge - 0.8}] [expr {$x + 0.8}] $top_edge
set x $bridge_x

# The bridge's bottom plate reaches vtop from its north-east corner, which faces only dummies,
# and its metal5 keeps clear of the bridge's own vx plate.
rect m3 [expr {$x + 1.2}] [expr {$y + 1.2}] [expr {$x + 2.05}] [expr {$y + 2.05}]
rect via3 [expr {$x + 1.62}] [expr {$y + 1.62}] [expr {$x + 1.94}] [expr {$y + 1.94}]
rect m4 [expr {$x + 1.615}] [expr {$y + 1.615}] [expr {$x + 3.48}] [expr {$y + 2.93}]
rect via4 [expr {$x + 2.3}] [expr {$y + 1.75}] [expr {$x + 3.48}] [expr {$y + 2.93}]
rect m5 [expr {$x + 2.09}] [expr {$y - 0.8}] [expr {$x + 3.69}] [expr {$y + 3.05}]
set column [expr {$bridge_column + 1}]
while {[token $column $bridge_row] ni {c3 c2 c1 c0 f7 f6 f5 f4}} {
    incr column
}
set target [expr {$column * $pitch}]
rect via4 [expr {$target - 2.8}] [expr {$y - 0.59}] [expr {$target - 1.62}] [expr {$y + 0.59}]
rect m5 [expr {$x + 2.09}] [expr {$y - 0.8}] [expr {$target - 1.5}] [expr {$y + 0.8}]

# bottom plates: a metal2 stub from each unit's via2 to its net's metal1 track under the column,
# the tracks down to one metal2 bus for each net
set bus_y {}
foreach net $buses {
    lappend bus_y [expr {-4.0 - [llength $bus_y] * 1.0}]
}
foreach net $buses {
    set bus_end($net) $left_edge
}
set vss_tracks {}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]
    set nets {}
    for {set row 0} {$row < $rows} {incr row} {
        set t [token $column $row]
        if {$t in {-- br}} continue
        set net [lindex $plates($t) 1]
        if {$net ni $nets} {
            lappend nets $net
            set highest($net) $row
        } elseif {$row > $highest($net)} {
            set highest($net) $row
        }
    }
    set nets [lsort -command {apply {{a b} {
        global buses
        expr {[lsearch $buses $a] - [lsearch $buses $b]}
    }}} $nets]
    if {[llength $nets] > [llength $slots]} {
        error "column $column needs [llength $nets] tracks"
    }
    foreach net $nets slot [lrange $slots 0 [expr {[llength $nets] - 1}]] {
        set tx [expr {$x + $slot}]
        set index [lsearch $buses $net]
        set by [lindex $bus_y $index]
        set ty [expr {$highest($net) * $pitch - 0.2}]
        rect m1 [expr {$tx - 0.16}] [expr {$by - 0.25}] [expr {$tx + 0.16}] $ty
        rect via1 [expr {$tx - 0.13}] [expr {$by - 0.13}] [expr {$tx + 0.13}] [expr {$by + 0.13}]
        if {$net eq "vss"} {
            lappend vss_tracks $tx
        }
        if {$tx + 0.3 > $bus_end($net)} {
            set bus_end($net) [expr {$tx + 0.3}]
        }
        for {set row 0} {$row < $rows} {incr row} {
            set t [token $column $row]
            if {$t in {-- br} || [lindex $plates($t) 1] ne $net} continue
            set y [expr {$row * $pitch}]
            rect m2 [expr {$x - 2.245}] [expr {$y - 0.545}] [expr {$tx + 0.16}] [expr {$y - 0.175}]
            rect via1 [expr {$tx - 0.13}] [expr {$y - 0.49}] [expr {$tx + 0.13}] [expr {$y - 0.23}]
        }
    }
}

# the vss sheet: one strip over each gap between rows, tied to every vss track it crosses
lassign $sheet_columns first last
set sheet_x0 [expr {$first * $pitch - 2.55}]
set sheet_x1 [expr {$last * $pitch + 2.55}]
for {set row -1} {$row < $rows - 1} {incr row} {
    set y0 [expr {$row < 0 ? [lindex $bus_y 0] + 0.55 : $row * $pitch + 0.15}]
    set y1 [expr {($row + 1) * $pitch - 0.85}]
    rect m2 $sheet_x0 $y0 $sheet_x1 $y1
    foreach tx $vss_tracks {
        if {$tx > $sheet_x0 && $tx < $sheet_x1} {
            rect via1 [expr {$tx - 0.13}] [expr {($y0 + $y1) / 2 - 0.13}] [expr {$tx + 0.13}] [expr {($y0 + $y1) / 2 + 0.13}]
        }
    }
}

foreach net $buses by $bus_y {
    rect m2 $left_edge [expr {$by - 0.25}] $bus_end($net) [expr {$by + 0.25}]
    pin $net m2 $left_edge [expr {$by - 0.25}] [expr {$left_edge + 0.5}] [expr {$by + 0.25}]
}

# substrate tap under the vss bus, so that the substrate is vss
set by [lindex $bus_y end]
set x0 0
set x1 [expr {($columns - 1) * $pitch}]
rect psd $x0 [expr {$by - 1.55}] $x1 [expr {$by - 0.85}]
rect psc [expr {$x0 + 0.2}] [expr {$by - 1.3}] [expr {$x1 - 0.2}] [expr {$by - 1.1}]
rect li $x0 [expr {$by - 1.6}] $x1 [expr {$by - 0.4}]
rect mcon [expr {$x0 + 0.2}] [expr {$by - 0.7}] [expr {$x1 - 0.2}] [expr {$by - 0.5}]
rect m1 $x0 [expr {$by - 0.8}] $x1 [expr {$by + 0.25}]
rect via1 [expr {$x0 + 0.2}] [expr {$by - 0.13}] [expr {$x1 - 0.2}] [expr {$by + 0.13}]

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "cap_array: %.3f by %.3f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
