# Abstract view of one cell
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tech/lef.tcl
# with OVRAIL_CELL, OVRAIL_CLASS, OVRAIL_GDS, OVRAIL_LEF, OVRAIL_SITE, OVRAIL_WIDTH, OVRAIL_HEIGHT, OVRAIL_INPUTS, OVRAIL_OUTPUTS and OVRAIL_TIES_WELLS set.

set cell $env(OVRAIL_CELL)
set inputs $env(OVRAIL_INPUTS)
set outputs $env(OVRAIL_OUTPUTS)

# Read the layout
gds read $env(OVRAIL_GDS)
load $cell
select top cell

# Size from the placement boundary, which Magic does not take from the GDS
# FIXED_BBOX is in lambda, 0.01 um on this kit's grid
set lambda_um 0.01
set width [expr {round($env(OVRAIL_WIDTH) / $lambda_um)}]
set height [expr {round($env(OVRAIL_HEIGHT) / $lambda_um)}]
property FIXED_BBOX "0 0 $width $height"

# Pin classes and uses
set names {}
for {set index 0} {$index <= [port last]} {incr index} {
    if {![catch {port $index name} name] && $name ne "" && $name ni $names} {
        lappend names $name
    }
}
foreach name $names {
    if {$name in {VPWR VPB}} {
        port $name use power
        port $name class inout
    } elseif {$name in {VGND VNB}} {
        port $name use ground
        port $name class inout
    } elseif {$name in $inputs} {
        port $name use signal
        port $name class input
    } elseif {$name in $outputs} {
        port $name use signal
        port $name class output
    } else {
        puts stderr "lef: $cell has port $name that is neither an input nor an output"
        exit 1
    }
}

# Port order as in the schematic; a tap's well ports are its rails
set order 1
set supplies {VGND VNB VPB VPWR}
if {$env(OVRAIL_TIES_WELLS)} {
    set supplies {VGND VPWR}
}
foreach name [concat $inputs $outputs $supplies] {
    if {$name in $names} {
        port $name index $order
        incr order
    } elseif {$name ni {VNB VPB}} {
        puts stderr "lef: $cell has no port $name"
        exit 1
    }
}

property LEFclass $env(OVRAIL_CLASS)
property LEFsite $env(OVRAIL_SITE)
property LEFsymmetry "X Y"

# Write the abstract
lef write $env(OVRAIL_LEF)
quit -noprompt
