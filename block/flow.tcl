# Parity block place and route
# Run from the project's root: openroad -exit -no_init block/flow.tcl
# Environment: OVRAIL_NETLIST, OVRAIL_LEF_DIR, OVRAIL_LIBERTY (a list, lib/ovrail_tt.lib and lib/ovrail_pn_tt.lib
# if unset), OVRAIL_OUT, OVRAIL_TRACKS (the template's track file), PLATFORM_DIR, OVRAIL_DIE_AREA and
# OVRAIL_CORE_AREA (from ovrail.route, which sizes them to the linked cells); for another library's rows,
# OVRAIL_CELL_LEFS, OVRAIL_SITE, OVRAIL_TAP, OVRAIL_DIODE and OVRAIL_FILL

# Settings that ovrail.route passes
foreach name {OVRAIL_OUT OVRAIL_DIE_AREA OVRAIL_CORE_AREA} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "flow: $name is not set; run the flow through ovrail.route"
    }
}
set out $::env(OVRAIL_OUT)
file mkdir $out

# Site, tap, antenna diode and fill, the library's own unless set
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}
set site [setting OVRAIL_SITE ovrail12t]
set tap [setting OVRAIL_TAP tap_1]
set diode [setting OVRAIL_DIODE diode_2]
set fill [setting OVRAIL_FILL {decap_4 fill_2 fill_1}]

# Technology, library and netlist
source block/link.tcl

# Floorplan: a wide core, so that each row holds several taps
initialize_floorplan -site $site -die_area $::env(OVRAIL_DIE_AREA) -core_area $::env(OVRAIL_CORE_AREA)
source $::env(OVRAIL_TRACKS)
place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92

# Taps, staggered between rows
tapcell -distance 14 -tapcell_master $tap

# Supply grid: met1 rails on the cells' rails, met4 straps
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.6 -offset 13.8
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# Placement
global_placement -density 0.5
detailed_placement
check_placement -verbose

# Routing on met1 to met4; li1 only to reach the pins
set_routing_layers -signal met1-met4
global_route -allow_congestion -verbose

# Repair antennas on the global routes with diode_2, ahead of detailed routing as the OpenROAD flow scripts do
repair_antennas $diode -iterations 5
check_placement -verbose
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -verbose 1
check_antennas -report_file $out/antenna.rpt

# Area before fill
report_design_area

# Fill the rows with decaps first; filler_placement sorts its masters widest first, so fill_2 and fill_1 take
# only the gaps that decap_4 cannot
filler_placement $fill
check_placement

# Connect the supplies again, since the fill and any diode that repair_antennas added came after global_connect;
# a decap left off the rails holds devices that LVS finds on nets of their own
global_connect

# Count the instances of each cell, fill included
set masters [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    dict incr masters [[$inst getMaster] getName]
}
foreach master [lsort [dict keys $masters]] {
    puts "flow: [dict get $masters $master] $master"
}

write_db $out/parity.odb
write_def $out/parity.def
write_verilog $out/parity_final.v
puts "flow: wrote $out/parity.odb and $out/parity.def"
