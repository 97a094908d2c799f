# Parity block timing
# Run from the project's root: openroad -exit -no_init block/timing.tcl
# Environment, each optional: OVRAIL_ODB, OVRAIL_DERATE (none for a block without pass cells), OVRAIL_LIB_DIR,
# OVRAIL_OUT, OVRAIL_TREE_CELLS (the XOR of each tree), OVRAIL_LIBERTY_TT and OVRAIL_LIBERTY_SS (Tcl lists in place
# of the library's own files)

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set odb [setting OVRAIL_ODB build/block/parity.odb]
set derate [setting OVRAIL_DERATE lib/ovrail_derate.tcl]
set lib_dir [setting OVRAIL_LIB_DIR lib]
set out [setting OVRAIL_OUT build/block/timing]
if {![info exists ::env(FLOW_HOME)]} {
    error "timing: FLOW_HOME is not set, so the sky130hd platform cannot be found"
}
set rules $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
set corners {tt ss}
# the XOR of each tree, and the pass XORs, which need a derate; xor2pn_1 has a Liberty library of its own
set tree_cells [setting OVRAIL_TREE_CELLS {xor2tg_1 xor2pn_1 xor2s_1}]
set known_pass {xor2tg_1 xor2pn_1}
set pass_cells [expr {$derate eq "none" ? {} : $known_pass}]
foreach corner $corners {
    set libs($corner) [setting OVRAIL_LIBERTY_[string toupper $corner] \
                           [list $lib_dir/ovrail_$corner.lib $lib_dir/ovrail_pn_$corner.lib]]
}
# input slew in ns, the kit's third index point, as in the chain bench
set slew 0.0531329

# Inputs
foreach path [concat [list $odb $rules] [expr {$derate eq "none" ? {} : [list $derate]}]] {
    if {![file isfile $path]} {
        error "timing: $path does not exist"
    }
}
foreach corner $corners {
    foreach lib $libs($corner) {
        if {![file isfile $lib]} {
            error "timing: $lib does not exist"
        }
    }
}

# Refuse a file that is not UTF-8, which Tcl would otherwise read without a word
proc require_utf8 {path} {
    set stream [open $path rb]
    set bytes [read $stream]
    close $stream
    set valid {^(?:[\x00-\x7f]|[\xc2-\xdf][\x80-\xbf]|\xe0[\xa0-\xbf][\x80-\xbf]|[\xe1-\xec\xee\xef][\x80-\xbf]{2}|\xed[\x80-\x9f][\x80-\xbf]|\xf0[\x90-\xbf][\x80-\xbf]{2}|[\xf1-\xf3][\x80-\xbf]{3}|\xf4[\x80-\x8f][\x80-\xbf]{2})*$}
    if {![regexp $valid $bytes]} {
        error "timing: $path is not UTF-8"
    }
}

# Take the load limit from the derate file, which states it on its first line
if {$derate ne "none"} {
    require_utf8 $derate
    set stream [open $derate]
    set first [gets $stream]
    close $stream
    if {![regexp {Load limit ([0-9.]+) fF} $first -> limit_ff]} {
        error "timing: $derate states no load limit on its first line"
    }

    # Require a late derate for every pass cell, since a cell without one would be timed short
    set stream [open $derate]
    set derate_text [read $stream]
    close $stream
    foreach cell $pass_cells {
        set pattern [format {set_timing_derate -late -cell_delay [0-9.]+ \[get_lib_cells [^\]]*\*/%s[\s\}\]]} $cell]
        if {![regexp -line $pattern $derate_text]} {
            error "timing: $derate sets no late cell derate on $cell"
        }
    }
}
file mkdir $out

# Routed block and the Liberty of each corner
read_db $odb
define_corners {*}$corners
foreach corner $corners {
    foreach lib $libs($corner) {
        read_liberty -corner $corner $lib
    }
}

# A block timed without a derate must hold no pass cell, which would then be timed short
if {$derate eq "none"} {
    foreach cell $known_pass {
        if {[llength [get_cells -quiet -filter "ref_name == $cell"]] > 0} {
            error "timing: the block holds $cell, whose late derate is needed, but OVRAIL_DERATE is none"
        }
    }
}

# Parasitics of the routed wires, the same for both corners
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $out/parity.spef
foreach corner $corners {
    read_spef -corner $corner $out/parity.spef
}
set_input_transition $slew [all_inputs]

# Each pass output must stay within the derate's load limit
set passes {}
foreach cell $pass_cells {
    set found [get_cells -quiet -filter "ref_name == $cell"]
    if {[llength $found] == 0} {
        error "timing: the block has no $cell"
    }
    lappend passes {*}$found
}
set report $out/timing.rpt
set stream [open $report w]
if {$derate eq "none"} {
    puts $stream "Parity block timing from $odb with no derate, since it holds no pass cell, so each figure with the\
        derate equals the one without; input slew $slew ns, no output load"
} else {
    puts $stream "Parity block timing from $odb with $derate, input slew $slew ns, no output load"
}
close $stream

# Write a line to the screen and the report
proc note {report line {gap 0}} {
    puts "timing: $line"
    set stream [open $report a]
    if {$gap} {
        puts $stream ""
    }
    puts $stream $line
    close $stream
}

foreach corner [expr {[llength $passes] ? $corners : {}}] {
    set largest 0.0
    set where ""
    foreach pin [get_pins -of_objects $passes -filter "direction == output"] {
        set net [get_nets -quiet -of_objects $pin]
        # skip a spare cell, whose output is left open
        if {$net eq "" || $net eq "NULL"} {
            continue
        }
        # OpenSTA's net object gives the total capacitance, pins and parasitics, in farads
        set load [expr {[$net capacitance [sta::find_scene $corner] max] * 1e15}]
        if {$load > $largest} {
            set largest $load
            set where [get_full_name $net]
        }
    }
    set line [format "%s: largest load on a pass output %.2f fF on %s, limit %s fF" $corner $largest $where $limit_ff]
    note $report $line
    if {$largest > $limit_ff} {
        error "timing: $line; the derate does not cover it"
    }
}

# Outputs of each tree, found by the tree's XOR in their fan-in
foreach cell $tree_cells {
    set tree_outputs($cell) {}
}
foreach port [all_outputs] {
    set kinds {}
    foreach inst [get_fanin -to $port -only_cells -flat -trace_arcs all] {
        set ref [get_property $inst ref_name]
        if {$ref in $tree_cells && $ref ni $kinds} {
            lappend kinds $ref
        }
    }
    if {[llength $kinds] != 1} {
        error "timing: output [get_full_name $port] comes from [llength $kinds] kinds of tree cell ($kinds), not one"
    }
    lappend tree_outputs([lindex $kinds 0]) $port
}
foreach cell $tree_cells {
    if {[llength $tree_outputs($cell)] == 0} {
        error "timing: no output of the block comes from a tree of $cell"
    }
}

# Worst path from the inputs to some outputs at a corner: its delay in ns, its ends and the full report
proc worst {corner label report outputs} {
    set found [find_timing_paths -unconstrained -path_delay max -from [all_inputs] -to $outputs -corner $corner]
    if {[llength $found] == 0} {
        error "timing: no path from an input to an output at $corner ($label)"
    }
    set path [lindex $found 0]
    set delay [get_property [lindex [get_property $path points] end] arrival]
    set ends "[get_full_name [get_property $path startpoint]] to [get_full_name [get_property $path endpoint]]"
    note $report [format "%s %s: worst input to output %.4f ns, %s" $corner $label $delay $ends] 1
    report_checks -unconstrained -path_delay max -from [all_inputs] -to $outputs \
        -corner $corner -fields {slew cap} -digits 4 -format full >> $report
    return $delay
}

# Worst path of a tree at a corner with the input pin of each cell, from which its switching energy is summed
proc energy_path {corner cell odb out outputs} {
    set path $out/path_${cell}_$corner.rpt
    set stream [open $path w]
    puts $stream "Worst path of the $cell tree at $corner from $odb, with each cell's input pin, for its switching\
        energy; time in ns and capacitance in pF"
    close $stream
    report_checks -unconstrained -path_delay max -from [all_inputs] -to $outputs \
        -corner $corner -fields {slew cap input_pin} -digits 6 -format full >> $path
}

# Capacitance of every net and the slews at every cell input at a corner, for the energy of the cells and nets
# that switch beside a worst path
proc net_file {corner odb out} {
    set scenes [list [sta::find_scene $corner]]
    set stream [open $out/nets_$corner.txt w]
    puts $stream "Nets and cell inputs of $odb at $corner, for the switching energy of each tree; capacitance in pF\
        and slew in ns"
    foreach net [get_nets *] {
        puts $stream [format "net %s %.6e" [get_full_name $net] \
                          [expr {[$net capacitance [lindex $scenes 0] max] * 1e12}]]
    }
    foreach pin [get_pins -filter "direction == input" */*] {
        foreach vertex [$pin vertices] {
            puts $stream "pin [get_full_name $pin] [$vertex slew_scenes_string rise $scenes max 0 6]\
                [$vertex slew_scenes_string fall $scenes max 0 6]"
        }
    }
    close $stream
}

# Without and with the derate, for the block and for each tree
set_cmd_units -time ns -capacitance pF
foreach corner $corners {
    set plain($corner) [worst $corner plain $report [all_outputs]]
    foreach cell $tree_cells {
        set plain($cell,$corner) [worst $corner "$cell tree plain" $report $tree_outputs($cell)]
        energy_path $corner $cell $odb $out $tree_outputs($cell)
    }
    net_file $corner $odb $out
}
if {$derate eq "none"} {
    foreach corner $corners {
        set derated($corner) $plain($corner)
        foreach cell $tree_cells {
            set derated($cell,$corner) $plain($cell,$corner)
        }
    }
} else {
    source $derate
    foreach corner $corners {
        set derated($corner) [worst $corner derated $report [all_outputs]]
        foreach cell $tree_cells {
            set derated($cell,$corner) [worst $corner "$cell tree derated" $report $tree_outputs($cell)]
        }
    }
}
foreach corner $corners {
    note $report [format "%s worst input to output %.4f ns, %.4f ns with the derate" \
                      $corner $plain($corner) $derated($corner)] [expr {$corner eq [lindex $corners 0]}]
}
foreach cell $tree_cells {
    foreach corner $corners {
        note $report [format "tree %s %s worst input to output %.4f ns, %.4f ns with the derate" \
                          $cell $corner $plain($cell,$corner) $derated($cell,$corner)]
    }
}
puts "timing: wrote $out/timing.rpt and $out/parity.spef"
