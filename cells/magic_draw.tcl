# Magic swallows errors in a sourced script, so report them and exit non-zero
if {[catch {
    # Template, procedures, cell
    source $::env(TEMPLATE_TCL)
    source [file join [file dirname [info script]] draw.tcl]
    source $::env(CELL_TCL)
} message]} {
    puts stderr "draw: $::errorInfo"
    exit 1
}
quit -noprompt
