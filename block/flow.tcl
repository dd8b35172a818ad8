# Place and route of a block of Cadmux row cells with plain OpenROAD, set up by make

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "flow.tcl: environment variable $name is not set"
    }
    return $::env($name)
}

proc master_area {master} {
    return [expr {[ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}

set block [env_value BLOCK]
set run_dir [env_value RUN_DIR]
set core_width [env_value CORE_WIDTH]
set threads [env_value THREADS]
set seed [env_value SEED]
# With no netlist the core holds taps and fill only
set netlist [expr {[info exists ::env(NETLIST)] ? $::env(NETLIST) : ""}]

set_thread_count $threads
puts "flow: $block, $threads thread(s), seed $seed"

read_lef [env_value TECH_LEF]
read_lef [env_value CELL_LEF]

# Metal2 and Metal4 tracks run over the site centres, at the site's width
set site NULL
foreach lib [[ord::get_db] getLibs] {
    if {[$lib findSite CadmuxSite] ne "NULL"} {
        set site [$lib findSite CadmuxSite]
    }
}
if {$site eq "NULL"} {
    error "flow.tcl: the cell LEF defines no CadmuxSite"
}
set site_width [ord::dbu_to_microns [$site getWidth]]
set row_height [ord::dbu_to_microns [$site getHeight]]
set track_offset [expr {$site_width / 2}]
set track_pitch $site_width

# Design; an empty core gets a module with no instances
set empty [expr {$netlist eq ""}]
if {$empty} {
    set netlist $run_dir/$block.v
    set handle [open $netlist w]
    puts $handle "module $block ();\nendmodule"
    close $handle
}
read_verilog $netlist
link_design $block

# Floorplan: the core is a whole number of sites wide, and the die margin keeps the site
# centres on the Metal2 tracks. Rows come in pairs that share an NWell.
set sites [expr {int(ceil($core_width / $site_width - 1e-9))}]
set core_x [expr {$sites * $site_width}]
if {!$empty} {
    set cell_area 0.0
    foreach inst [[ord::get_db_block] getInsts] {
        set cell_area [expr {$cell_area + [master_area [$inst getMaster]]}]
    }
    set utilisation [expr {[env_value UTILISATION] / 100.0}]
    set rows [expr {int(ceil($cell_area / $utilisation / $core_x / $row_height))}]
    set rows [expr {$rows + $rows % 2}]
    puts [format "flow: %d instances, %.2f um2 of cells" \
        [llength [[ord::get_db_block] getInsts]] $cell_area]
} else {
    set rows [env_value ROWS]
}
set core_y [expr {$rows * $row_height}]
set margin_x [expr {6 * $site_width}]
set margin_y [expr {2 * $row_height}]
initialize_floorplan -site CadmuxSite \
    -die_area [list 0 0 [expr {$core_x + 2 * $margin_x}] [expr {$core_y + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_x}] [expr {$margin_y + $core_y}]]
puts [format "flow: core %.2f x %.2f um, %d rows of %d sites" $core_x $core_y $rows $sites]

# Tracks: the kit's technology LEF for every layer but Metal2 and Metal4
make_tracks Metal1
make_tracks Metal2 -x_offset $track_offset -x_pitch $track_pitch -y_offset 0 -y_pitch $track_pitch
make_tracks Metal3
make_tracks Metal4 -x_offset $track_offset -x_pitch $track_pitch -y_offset 0 -y_pitch $track_pitch
make_tracks Metal5
make_tracks TopMetal1
make_tracks TopMetal2

# Taps: -distance is the half-pitch of a checkerboard, and TAP also ends every row
tapcell -tapcell_master TAP -endcap_master TAP -distance 17 -tap_prefix TAP_ -endcap_prefix END_

# Power grid: Metal1 rails under the cells' own, joined by Metal4 straps
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.26 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -pitch 19.2 -offset 4.8
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# Pins and placement
if {!$empty} {
    place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 3 \
        -min_distance 2
    global_placement -density [expr {[env_value UTILISATION] / 100.0 + 0.05}] \
        -skip_io
    detailed_placement
}
filler_placement {FILL2 FILL1}
check_placement -verbose

# Instances by master, and the share of the core that cells and taps take
set counts [dict create]
set used_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
    if {[$master getType] ne "CORE_SPACER"} {
        set used_area [expr {$used_area + [master_area $master]}]
    }
}
foreach name [lsort [dict keys $counts]] {
    puts "flow: [dict get $counts $name] $name"
}
puts [format "flow: cells and taps take %.1f%% of the core" \
    [expr {100.0 * $used_area / ($core_x * $core_y)}]]

# Routing
if {!$empty} {
    set_routing_layers -signal Metal2-Metal5
    global_route -congestion_iterations 50 -verbose
    detailed_route -output_drc $run_dir/route_drc.rpt -or_seed $seed -droute_end_iter 64 \
        -verbose 1
    set violations [detailed_route_num_drvs]
    puts "flow: detailed routing left $violations violation(s)"
    if {$violations != 0} {
        error "flow.tcl: detailed routing left $violations violation(s)"
    }
    if {![design_is_routed]} {
        error "flow.tcl: some nets are not routed"
    }
}

write_def $run_dir/final.def
write_db $run_dir/final.odb
puts "flow: done"
