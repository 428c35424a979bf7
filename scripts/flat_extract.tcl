# =============================================================================
# flat_extract.tcl  flat extraction of a cell, labels kept
# =============================================================================
#
# EXTRACT_GDS=FILE EXTRACT_CELL=NAME EXTRACT_OUT=FOLDER magic -dnull -noconsole
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/flat_extract.tcl
#
# Writes FOLDER/NAME_flat.ext. The cell is flattened first, so every device
# line carries its position in the top cell's coordinates, and the labels of
# the subcells stay on their nets under hierarchical names.

foreach name {EXTRACT_GDS EXTRACT_CELL EXTRACT_OUT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "flat_extract: $name is not set"
        exit 1
    }
}
set gds  [file normalize $env(EXTRACT_GDS)]
set cell $env(EXTRACT_CELL)
file mkdir $env(EXTRACT_OUT)
cd $env(EXTRACT_OUT)
file delete -force ${cell}_flat.ext

if {![file readable $gds]} {
    puts stderr "flat_extract: no GDS $gds"
    exit 1
}
gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "flat_extract: no cell $cell in $gds"
    exit 1
}

load $cell
flatten ${cell}_flat
load ${cell}_flat

# Positions and nets only
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract all

if {![file exists ${cell}_flat.ext]} {
    puts stderr "flat_extract: magic wrote no ${cell}_flat.ext"
    exit 1
}
puts "flat_extract: [file join [pwd] ${cell}_flat.ext]"
quit -noprompt
