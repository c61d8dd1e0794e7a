# The sequencer through the stock OpenROAD flow into build/flow, then the
# figures of its routed design: tclsh flow/run.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set env(PALMAC_ROOT) $root
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
if {![info exists env(FLOW_HOME)]} { set env(FLOW_HOME) /opt/orfs/flow }
set work [file join $root build flow]

# slowest and fastest Liberty over 1.6 to 1.95 V and -40 to 85 C; the hot
# corners gave 0.3 ns more setup and 0.02 ns more hold slack
set libs $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set env(SLOW_LIB_FILES) $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
set env(FAST_LIB_FILES) $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib

proc step {log args} {
    if {[catch {exec {*}$args >$log 2>@1}]} {
        set file [open $log]
        set lines [split [string trimright [read $file]] \n]
        close $file
        puts stderr [join [lrange $lines end-29 end] \n]
        exit 1
    }
}

# one thread, since the flow shares the machine with the column's benches
file delete -force $work
file mkdir $work
step $work/flow.log make -f $env(FLOW_HOME)/Makefile --no-print-directory \
    DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=1 finish

# slacks of the routed design on its extracted parasitics, both corners
set env(FLOW_RESULTS) $work/results/sky130hd/palmac_seq/base
set env(FLOW_SLACKS) $work/slack.rpt
step $work/timing.log openroad -no_init -no_splash -exit flow/timing.tcl
exec tclsh tools/flow_figures.tcl $env(FLOW_SLACKS) \
    $work/logs/sky130hd/palmac_seq/base/5_2_route.json >@stdout 2>@stderr
