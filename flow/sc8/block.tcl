# Keep the core wide and half full. Taps every 27.6 um cut each row into
# pieces that the 16- and 20-site adders and the kit's 16- to 21-site
# flip-flops fill poorly, and detailed placement failed in a square core at
# 65% in the place-and-route trial.
set utilisation 50
set aspect_ratio 0.6
set core_space 4

# Inputs from make
foreach name {TECH_LEF KIT_LEF BLOCK_CELLS BLOCK_NETLIST TRACKS PDN OUT THREADS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "block.tcl: $name is not set"
        exit 1
    }
}
source $::env(BLOCK_CELLS)
set out $::env(OUT)
file mkdir $out
set_thread_count $::env(THREADS)

# Libraries and netlist
read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
foreach lef $block_lef {
    read_lef $lef
}
read_verilog $::env(BLOCK_NETLIST)
link_design $block_module

# Core, tracks, taps, power grid
initialize_floorplan -site unithd -utilization $utilisation -aspect_ratio $aspect_ratio -core_space $core_space
source $::env(TRACKS)
tapcell -distance 14 -tapcell_master $block_tap
source $::env(PDN)
pdngen

# Place twice, since the pins follow a first placement and the cells then
# follow the pins
global_placement -skip_io -density [expr {$utilisation / 100.0 + 0.1}]
place_pins -hor_layers met3 -ver_layers met2
global_placement -density [expr {$utilisation / 100.0 + 0.1}]
detailed_placement
optimize_mirroring
check_placement -verbose

# Kit fill (design review R14)
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement -verbose

# Routing layers of fastroute.tcl
set_global_routing_layer_adjustment met1-met5 0.2
set_routing_layers -signal met1-met5 -clock met3-met5
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt -verbose 1

# Area and results
report_design_area
write_def $out/final.def
write_db $out/final.odb
