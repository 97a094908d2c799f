# Parity block netlist link
# Run from the project's root: openroad -exit -no_init block/link.tcl, with the environment of block/flow.tcl

set platform $::env(PLATFORM_DIR)
read_lef $platform/lef/sky130_fd_sc_hd.tlef
# Another library's LEF files, a Tcl list with the site's first, in place of the library's own
if {[info exists ::env(OVRAIL_CELL_LEFS)] && $::env(OVRAIL_CELL_LEFS) ne ""} {
    foreach lef $::env(OVRAIL_CELL_LEFS) {
        read_lef $lef
    }
} else {
    read_lef $::env(OVRAIL_LEF_DIR)/ovrail12t.lef
    foreach lef [lsort [glob $::env(OVRAIL_LEF_DIR)/*.lef]] {
        if {[file tail $lef] ne "ovrail12t.lef"} {
            read_lef $lef
        }
    }
}
# Liberty of the full-swing cells and of xor2pn_1, a Tcl list
set liberty {lib/ovrail_tt.lib lib/ovrail_pn_tt.lib}
if {[info exists ::env(OVRAIL_LIBERTY)] && $::env(OVRAIL_LIBERTY) ne ""} {
    set liberty $::env(OVRAIL_LIBERTY)
}
foreach lib $liberty {
    read_liberty $lib
}
read_verilog $::env(OVRAIL_NETLIST)
link_design [expr {[info exists ::env(OVRAIL_TOP)] ? $::env(OVRAIL_TOP) : "parity"}]

# Report the cell area, from which ovrail.route sizes the core
set block [ord::get_db_block]
set area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {$area + wide([$master getWidth]) * [$master getHeight]}]
}
set units [$block getDbUnitsPerMicron]
puts [format "link: %d instances, %.6f um2 of cells" [llength [get_cells *]] [expr {double($area) / $units / $units}]]
