# each device's fingers merged into one instance with M, so that a simulation evaluates the
# TIA's 25 devices rather than its 125 fingers; the sign-off matches this netlist against the
# schematic and against the capacitance of its own extraction
set cell $env(CELL)
gds read ../layout/$cell.gds
# the GDS holds the generators' subcells; flatten under the cell's own name
cellname rename $cell ${cell}_drawn
load ${cell}_drawn
flatten $cell
load $cell
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o $cell.spice

# The kit's models draw mismatch with a sigma over sqrt(l w mult), and an instance's M does not
# set mult, so a merged device would draw the mismatch of one finger. mult = M restores the
# whole device's area.
set in [open $cell.spice r]
set lines [split [read $in] "\n"]
close $in
set out [open $cell.spice w]
foreach line $lines {
    if {[regexp {^X.* sky130_fd_pr__(n|p)fet_\S+ .* M=(\d+)$} $line -> kind count]} {
        append line " mult=$count"
    }
    puts $out $line
}
close $out
quit -noprompt
