proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set layout [setting EXTRACT_LAYOUT build/layout/slice.gds]
set cell [setting EXTRACT_CELL slice]
set netlist [setting EXTRACT_NETLIST build/layout/slice_magic.spice]
set work [file join [file dirname $netlist] ${cell}_ext]

if {![file readable $layout]} {
    puts stderr "extract: cannot read $layout"
    exit 1
}
file delete -force $work
file mkdir $work
file delete -force $netlist

# layout
if {[file extension $layout] eq ".mag"} {
    addpath [file dirname $layout]
    load [file rootname $layout]
} else {
    gds read $layout
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        puts stderr "extract: no cell $cell in $layout"
        exit 1
    }
    load $cell
}
if {[cellname list self] ne $cell} {
    puts stderr "extract: no cell $cell in $layout"
    exit 1
}

# The cell is flattened first, as signoff extracts it. With its device cells kept as subcells,
# ext2spice gave one device a node's whole junction area and another its own terminal's area again.
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell

# extraction, capacitance only
extract path $work
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all

# flat netlist with every device and capacitor
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge none
ext2spice scale off
ext2spice cthresh 0
ext2spice -p $work -o $netlist $cell

if {![file exists $netlist]} {
    puts stderr "extract: ext2spice wrote no $netlist"
    exit 1
}
puts "extract: wrote $netlist"
quit -noprompt
