# OpenSTA on the routed trim controller at one corner: the block's own
# constraints (flow/constraint.sdc, with its 5 % derate), the corner's
# Liberty and the parasitics that OpenRCX extracted from the routed layout
# (6_final.spef). flow/run.sh runs it once for each corner, with one corner
# loaded at a time, and takes the worst. Prints:
#   unconstrained_endpoints N
#   sta_corner NAME setup NS hold NS
set results $::env(RESULTS)
read_liberty $::env(LIB)
read_verilog $results/6_final.v
link_design trim_ctrl
read_sdc $::env(SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose -unconstrained_endpoints > $::env(CHECK_RPT)
report_checks -path_delay max -format full_clock -digits 3
report_checks -path_delay min -format full_clock -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
