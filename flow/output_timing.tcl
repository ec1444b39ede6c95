# the flow's final netlist and extracted parasitics, timed again at each corner of its run
set corners {}
foreach {corner liberty} $::env(TIMING_LIBERTY) {
    if {[lsearch -exact $corners $corner] < 0} {
        lappend corners $corner
    }
}
define_corners {*}$corners
foreach {corner liberty} $::env(TIMING_LIBERTY) {
    read_liberty -corner $corner $liberty
}

read_verilog $::env(TIMING_NETLIST)
link_design $::env(TIMING_TOP)
read_spef $::env(TIMING_SPEF)
read_sdc $::env(TIMING_SDC)

proc pin_net {pin} {
    set net [get_nets -quiet -of_objects $pin]
    if {[llength $net] == 1} {
        return [get_full_name $net]
    }
    return "-"
}

# worst path of each corner and check
foreach corner $corners {
    foreach check {max min} {
        set ends [find_timing_paths -path_delay $check -corner $corner -group_path_count 1 -sort_by_slack]
        if {[llength $ends] == 0} {
            puts "worst $check $corner none"
            continue
        }
        set end [lindex $ends 0]
        set start [get_property $end startpoint]
        puts "worst $check $corner [get_full_name $start] [pin_net $start]\
              [get_full_name [get_property $end endpoint]] [get_property $end slack]"
    }
}

# clock to output of the ports bounded on their own
foreach corner $corners {
    foreach check {max min} {
        foreach port $::env(TIMING_OUTPUTS) {
            set ends [find_timing_paths -path_delay $check -corner $corner -to [get_ports $port] \
                          -group_path_count 1]
            if {[llength $ends] == 0} {
                puts "output $check $corner $port none"
                continue
            }
            set end [lindex $ends 0]
            set arrival [get_property [lindex [get_property $end points] end] arrival]
            puts "output $check $corner $port $arrival [get_full_name [get_property $end startpoint]]"
        }
    }
}
puts "end of output timing"
