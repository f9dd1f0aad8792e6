# Deliberate test bug for the guard_ring_segment fault: it deletes the right
# side of the guard ring, every layer between the ring's corners, from the
# built layout of one pair. Run in Magic from the root of the project copy.

source lib/lepus/lepus.tcl

set cell pair_nfet01v8lvt_cc_w2_l0p15_f4
set path [file normalize build/mag/$cell.mag]
set boxes [dict get [lepus::read_mag $path] rects psubdiff]
set right [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
set bottom [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
set top [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
set band [lepus::rule tap_width]

units internal
snap internal
load $path -silent
box values [expr {($right - $band) / 5}] [expr {($bottom + $band) / 5}] [expr {$right / 5}] [expr {($top - $band) / 5}]
erase
select top cell
save
quit -noprompt
