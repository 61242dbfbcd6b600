source layout/akips_kit.tcl

set width 30.0
set hold_y 40.0
start_cell akips_holdcap
straps $width

# UNITS
# Two by two, the left column mirrored so that every unit's bottom-plate contact stands on the
# outer edge and the four top plates face the middle, where they join.
set unit {w 11 l 11}
set rows {33.5 46.5}
set columns {{8.2 E} {21.8 N}}
set k 0
foreach y $rows {
    foreach column $columns {
        lassign $column x orient
        device xc[incr k] sky130_fd_pr__cap_mim_m3_1 $x $y $unit $orient
    }
}

# SHIELD
# The bottom plates share one metal3 sheet over a metal2 sheet, both on vss, so the hold node sees
# only vss below it.
rect metal3 1.77 27.8 28.23 52.2
rect metal2 1.77 27.8 28.23 52.2
foreach x {2.3 27.7} { via_row metal2 metal3 $x 28.4 $x 51.6 1.0 }
rect metal2 1.77 0 28.23 27.8

# TOP PLATES
# Each top plate comes to the gap between the rows on metal4, and the gap's bar leaves the array at
# both ends, where it drops to the metal2 pins clear of the sheet.
foreach x {11.0 19.0} {
    wire metal4 0.8 $x [expr {[lindex $rows 0] + 4.0}] $x [expr {[lindex $rows 1] - 4.0}]
}
wire metal4 0.6 1.0 $hold_y [expr {$width - 1.0}] $hold_y
foreach x [list 1.0 [expr {$width - 1.0}]] { via metal4 metal2 $x $hold_y }
pin top metal2 0 [expr {$hold_y - 0.3}] 1.3 [expr {$hold_y + 0.3}]
pin top metal2 [expr {$width - 1.3}] [expr {$hold_y - 0.3}] $width [expr {$hold_y + 0.3}]

write_cell akips_holdcap
quit -noprompt
