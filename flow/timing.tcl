# one corner is loaded at a time, because a session with both mixes their
# clock latencies.
read_liberty $::env(HULRX_LIBERTY)
read_db $::env(HULRX_RESULTS)/6_final.odb
read_sdc $::env(HULRX_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(HULRX_RESULTS)/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(HULRX_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(HULRX_REPORT)
