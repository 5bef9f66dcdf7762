# Search logic through the stock flow

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl OUTPUT_FOLDER"
    exit 2
}
set out [file normalize [lindex $argv 0]]

# Fill in the kit's defaults
foreach {name default} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk PDK sky130A NUM_CORES 2} {
    if {![info exists env($name)] || $env($name) eq ""} {
        set env($name) $default
    }
}
set flow_home [file normalize $env(FLOW_HOME)]

# Keep the results out of the kit and the sources
proc inside {path folder} {
    set path [file split $path]
    set folder [file split $folder]
    return [expr {[lrange $path 0 [llength $folder]-1] eq $folder}]
}
if {[inside $out $flow_home]
        || ([inside $out $root] && ![inside $out [file join $root build]])} {
    puts stderr "flow: $out lies in \$FLOW_HOME or the source tree; give a folder under build/ or elsewhere"
    exit 2
}
file mkdir $out

# Give KLayout a home for its settings
# With HOME empty, as in CI, it makes .klayout in the root folder.
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) $out
}

# Start afresh
# The flow's make rules do not follow config.mk or the SDC, so a result left
# from an earlier run could otherwise be reused.
foreach name {logs objects reports results} {
    file delete -force [file join $out $name]
}
file delete -force {*}[glob -nocomplain -directory $out make_*.log timing_*.rpt]

# Run make from the output folder
# No settings.mk is then read from elsewhere, and files that the flow writes
# into its working folder (the extractor's totCap) land there too.
unset -nocomplain env(MAKEFLAGS) env(MAKELEVEL) env(MFLAGS)
set make [list make -C $out -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$out FLOW_HOME=$flow_home NUM_CORES=$env(NUM_CORES)]

# Run one step into its own log, stopping on an error
proc run_step {name log command} {
    puts "flow: $name"
    flush stdout
    set start [clock seconds]
    if {[catch {exec {*}$command > $log 2>@1}]} {
        puts "flow: $name failed, last lines of $log:"
        catch {puts [exec tail -n 30 $log]}
        exit 1
    }
    puts "flow: $name done in [expr {[clock seconds] - $start}] s"
}

# Ask the flow for a variable of config.mk
proc make_value {name} {
    set text [exec {*}$::make print-$name 2>@1]
    if {![regexp -line "^$name: (.*)\$" $text -> value] || [string trim $value] eq ""} {
        puts "flow: make gives no value for $name"
        exit 1
    }
    set value [string trim $value]
    if {[llength $value] != 1 || ![file isfile $value]} {
        puts "flow: $name is not one readable file: $value"
        exit 1
    }
    return $value
}

# Place and route
foreach stage {synth floorplan place cts route finish} {
    run_step $stage [file join $out make_$stage.log] [list {*}$make $stage]
}

# Time the routed netlist at each library alone
set results [file join $out results sky130hd haztrip_search base]
foreach {name file} [list netlist 6_final.v parasitics 6_final.spef] {
    set path [file join $results $file]
    if {![file exists $path]} {
        puts "flow: the flow wrote no $name ($path)"
        exit 1
    }
    set env(HAZTRIP_[string toupper $name]) $path
}
set env(HAZTRIP_SDC) [file join $root flow haztrip_search.sdc]
foreach corner {slow fast} {
    set env(HAZTRIP_LIBERTY) [make_value [string toupper $corner]_LIB_FILES]
    run_step "timing at $corner ([file tail $env(HAZTRIP_LIBERTY)])" \
        [file join $out timing_$corner.rpt] \
        [list sta -no_init -no_splash -exit [file join $root flow timing.tcl]]
}
puts "flow: reports in $out"
