drc off
cd build/layout

# Capacitance only, from the GDS as written. The cell is flattened first, as signoff's extraction
# is: extracted cell by cell, kea_th's wiring to the substrate came out 12.5 fF lower.
foreach cell {kea_th kea_cmp} {
    gds read $cell.gds
    load $cell
    cellname rename $cell ${cell}_drawn
    flatten $cell
    load $cell
    select top cell

    # internal net names from the drawing script
    set fh [open $cell.nets]
    foreach line [split [read $fh] "\n"] {
        if {$line eq ""} continue
        lassign $line net layer x y
        box values ${x}um ${y}um ${x}um ${y}um
        label $net c $layer
    }
    close $fh

    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o $cell.magic.spice
}

quit -noprompt
