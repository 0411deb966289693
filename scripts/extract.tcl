# Extraction of a drawn cell for simulation: Magic's devices and every wiring capacitance
# (cthresh 0), with the fingers of each device merged into one instance with M, as the
# schematic draws it. The sign-off compares this netlist with the schematic and with its own
# extraction's capacitance. Parallel fingers merged are the same circuit; a simulation then
# evaluates about a quarter of the transistor models (the TIA's 125 fingers become 25).
# Run from build/pex with CELL set: magic -dnull -noconsole -rcfile SKY130A_MAGICRC extract.tcl
set cell $env(CELL)
gds read ../layout/$cell.gds
# the GDS holds the generators' subcells; flatten under the cell's own name
cellname rename $cell ${cell}_drawn
load ${cell}_drawn
select top cell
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
