# FILAR-TWIN layout driver: draws the cells named in FILAR_LAYOUT (file stems under
# layout/, in order) and writes every cell's .mag in the working folder. Run by
# `make layout` from build/layout, under Magic with the kit's IHP set-up.
# Any Tcl error ends Magic with exit status 1.

set here [file dirname [file normalize [info script]]]
drc off
if {[catch {
    source [file join $here lib.tcl]
    foreach stem $env(FILAR_LAYOUT) {
        puts "filar: drawing $stem"
        source [file join $here $stem.tcl]
    }
} err]} {
    puts stderr "filar: layout failed: $::errorInfo"
    exit 1
}
puts "filar: layout written"
quit -noprompt
