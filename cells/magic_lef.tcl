# Abstract of one cell
if {[catch {
    load $::env(MAG_FILE)
    lef write $::env(OUT)
} message]} {
    puts stderr "lef: $::errorInfo"
    exit 1
}
quit -noprompt
