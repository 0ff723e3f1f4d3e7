# ----------------------------------------------------------------------------
# flow.tcl : search logic through the stock flow, with its figures
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_report.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR names no run folder"
}
set run  [file normalize $env(SIGNOFF_DIR)]
set work [file join $run orfs]
set log  [file join $run flow.log]

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
foreach {name value} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
    if {![info exists env($name)] || $env($name) eq ""} { set env($name) $value }
}

# ABC hangs under a long TMPDIR or without a terminal type.
set env(TMPDIR) /tmp
if {![info exists env(TERM)] || $env(TERM) in {"" dumb}} { set env(TERM) xterm }

# A calling make passes its flags and overrides on to the stock Makefile
# through these, so they are cleared.
foreach name {MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL} { unset -nocomplain env($name) }

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
file delete -force $work
file mkdir $work

set command [list make -C $run -f [file join $env(FLOW_HOME) Makefile] \
                 DESIGN_CONFIG=[file join $root flow config.mk] \
                 WORK_HOME=$work NUM_CORES=2]
set start [clock seconds]
if {[catch {exec {*}$command >& $log} message]} {
    catch {exec tail -n 20 $log} tail
    puts stderr $tail
    fail "stock flow failed, see $log"
}
puts stderr "flow: finished in [expr {[clock seconds] - $start}] s"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set design  [file join sky130hd search base]
set reports [file join $work reports $design]
set results [file join $work results $design]
if {[catch {flow_report::figures $reports $results} figures]} {
    fail $figures
}
dict for {name value} $figures {
    puts "$name = $value"
}
