# ----------------------------------------------------------------------
# test_logic.tcl   Logic bench counts and flow figures
# ----------------------------------------------------------------------

source [file join $root bench logic.tcl]
source [file join $root flow run.tcl]

# Testbench result lines
case logic_count_failures {
    expr {[logic::count [file join $cases logic_failures.log] failures] == 2}
}

case logic_count_unknown_outputs {
    expr {[logic::count [file join $cases logic_reset.log] unknown_outputs] == 5}
}

refuses logic_count_other_name {
    logic::count [file join $cases logic_failures.log] unknown_outputs
}

refuses logic_count_fatal {
    logic::count [file join $cases logic_fatal.log] failures
}

refuses logic_count_garbled {
    logic::count [file join $cases logic_garbled.log] failures
}

refuses logic_count_twice {
    logic::count [file join $cases logic_twice.log] failures
}

refuses logic_count_no_checks {
    logic::count [file join $cases logic_no_checks.log] failures
}

refuses logic_count_missing {
    logic::count [file join $cases logic_absent.log] failures
}

# Routing report and corner slacks
case flow_route_three {
    expr {[flow::route_violations [file join $cases flow_route_three.rpt]] == 3}
}

case flow_route_clean {
    expr {[flow::route_violations [file join $cases flow_route_clean.rpt]] == 0}
}

refuses flow_route_missing {
    flow::route_violations [file join $cases flow_route_absent.rpt]
}

case flow_worst_slack_either_order {
    # Setup worst at one corner and hold at the other, in both orders
    set a [flow::worst_slack {"corner slow setup 0.2 hold 0.9" "corner fast setup 1.1 hold 0.35"} {slow fast}]
    set b [flow::worst_slack {"corner slow setup 1.1 hold 0.35" "corner fast setup 0.2 hold 0.9"} {slow fast}]
    expr {$a eq {0.2 0.35} && $b eq {0.2 0.35}}
}

case flow_worst_slack_negative {
    set result [flow::worst_slack {"corner slow setup -0.15 hold 0.3" "corner fast setup 0.8 hold -0.02"} {slow fast}]
    expr {$result eq {-0.15 -0.02}}
}

refuses flow_worst_slack_corner_missing {
    flow::worst_slack {"corner slow setup 0.2 hold 0.9"} {slow fast}
}

refuses flow_worst_slack_unconstrained {
    flow::worst_slack {"corner slow setup 1e+30 hold 0.9" "corner fast setup 1.1 hold 0.35"} {slow fast}
}

refuses flow_worst_slack_garbled {
    flow::worst_slack {"corner slow setup NaN hold 0.9" "corner fast setup 1.1 hold 0.35"} {slow fast}
}

refuses flow_worst_slack_twice {
    flow::worst_slack {"corner slow setup 0.2 hold 0.9" "corner slow setup 1.1 hold 0.35"} {slow fast}
}

case flow_antenna_count {
    expr {[flow::antenna_violations {"corner slow setup 0.2 hold 0.9" "antenna 2"}] == 2}
}

refuses flow_antenna_missing {
    flow::antenna_violations {"corner slow setup 0.2 hold 0.9"}
}
