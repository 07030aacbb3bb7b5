# Magic swallows errors in a sourced script, so report them and exit non-zero
if {[catch {
    # Inputs from make
    foreach name {BLOCK_CELLS TECH_LEF KIT_GDS DEF OUT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    source $::env(BLOCK_CELLS)

    # Kit cells. The magicrc puts the kit's abstract views on the search
    # path, so the cells are read from the kit's GDS first, and kept as read.
    gds readonly true
    gds rescale false
    gds read $::env(KIT_GDS)

    # Our cells
    foreach layout $block_layout {
        load $layout -dereference
    }

    # Read the technology LEF first, since it defines the vias that the DEF
    # names
    lef read $::env(TECH_LEF)
    def read $::env(DEF)
    load $block_module
    select top cell
    gds write $::env(OUT)
} message]} {
    puts stderr "block_gds: $::errorInfo"
    exit 1
}
quit -noprompt
