proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set layout [setting LEF_LAYOUT build/layout/core.gds]
set cell [setting LEF_CELL core]
set abstract [setting LEF_OUTPUT build/layout/core.lef]

if {![file readable $layout]} {
    puts stderr "lef: cannot read $layout"
    exit 1
}
file delete -force $abstract
gds read $layout
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "lef: no cell $cell in $layout"
    exit 1
}
load $cell

# Pins are written as drawn, and everything else is hidden under one obstruction a layer with the
# pins cut out, so that no router runs over the slices.
lef write [file rootname $abstract] -hide

if {![file exists $abstract]} {
    puts stderr "lef: lef write wrote no $abstract"
    exit 1
}
puts "lef: wrote $abstract"
quit -noprompt
