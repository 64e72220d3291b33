set design menhir_logic
set config flow/config.mk
set corners {slow fast}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc log_tail {path lines} {
    if {![file isfile $path]} {
        return ""
    }
    return [join [lrange [split [string trimright [read_text $path]] \n] end-[expr {$lines - 1}] end] \n]
}

set png 0
foreach argument $argv {
    switch -- $argument {
        --png {set png 1}
        default {fail "unknown option $argument (only --png)"}
    }
}

if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not name the stock flow"
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/flow
}
set logs $work/logs/asap7/$design/base
set reports $work/reports/asap7/$design/base
set results $work/results/asap7/$design/base

# fresh run folder
foreach folder {logs objects reports results} {
    file delete -force $work/$folder
}
file mkdir $work

# a make above this one would pass its command-line variables (CORNER among them) down to the flow
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# stock flow
set targets [list $logs/6_report.log]
if {$png} {
    lappend targets $results/6_final.gds
}
set flow_log $work/flow.log
set start [clock milliseconds]
set command [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config WORK_HOME=$work {*}$targets]
if {[catch {exec {*}$command >& $flow_log}]} {
    puts stderr [log_tail $flow_log 30]
    fail "the stock flow stopped, see $flow_log"
}
puts stderr [format "flow: stock flow took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# slack per corner, routed and extracted, with the sdc's derates
set constraints [read_text $results/6_1_fill.sdc]
foreach {edge factor} {early 0.95 late 1.05} {
    if {![regexp "set_timing_derate -$edge $factor" $constraints]} {
        fail "the routed timing lost its $edge derate of $factor"
    }
}
set slacks [dict create]
foreach line [split [read_text $reports/6_corner_slack.rpt] \n] {
    if {[llength $line] == 3} {
        lassign $line corner path value
        if {![string is double -strict $value] || abs($value) > 1e6} {
            fail "no timed path behind the $corner $path slack '$value'"
        }
        dict set slacks $corner $path $value
    }
}
set worst {}
foreach corner $corners {
    foreach path {max min} {
        if {![dict exists $slacks $corner $path]} {
            fail "no $path slack at the $corner corner in $reports/6_corner_slack.rpt"
        }
        set value [dict get $slacks $corner $path]
        puts stderr [format "flow: %s %s slack %.4f ns" $corner [dict get {max setup min hold} $path] $value]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
}

# detailed-route violations
set metrics [read_text $logs/5_2_route.json]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> violations]} {
    fail "no violation count in $logs/5_2_route.json"
}
if {[regexp {"detailedroute__antenna__violating__nets"\s*:\s*(\d+)} $metrics -> antennas]} {
    puts stderr "flow: antenna violating nets $antennas"
}

# layout picture
if {$png} {
    set picture doc/logic_layout.png
    set draw {
import sys
import klayout.lay as lay

gds, picture = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for source, color in [("100/0", 0xb0b0b0), ("20/0", 0x3060d0), ("30/0", 0xd04040), ("40/0", 0x30a050),
                      ("50/0", 0xe09020), ("60/0", 0x8040b0)]:
    node = lay.LayerPropertiesNode()
    node.source = source + "@1"
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(picture, 600, 600)
}
    if {![info exists env(PYTHON_EXE)]} {
        fail "PYTHON_EXE is not set, so klayout cannot draw the layout"
    }
    file delete $picture
    if {[catch {exec $env(PYTHON_EXE) -c $draw $results/6_final.gds $picture 2>@ stderr} message]
        || ![file isfile $picture]} {
        fail "klayout drew no layout picture: $message"
    }
    puts stderr "flow: wrote $picture, [file size $picture] bytes"
}

puts [format "worst_slack_ns = %.4f" $worst]
puts "violations = $violations"
