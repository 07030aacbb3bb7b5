# Batch driver: template, drawing procedures, then one cell script.
# Magic swallows errors in a sourced script, so report them and exit non-zero.
if {[catch {
    source $::env(TEMPLATE_TCL)
    source [file join [file dirname [info script]] draw.tcl]
    source $::env(CELL_TCL)
} message]} {
    puts stderr "draw: $::errorInfo"
    exit 1
}
quit -noprompt
