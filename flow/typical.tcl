read_liberty $::env(HULRX_LIBERTY)
read_db $::env(HULRX_RESULTS)/6_final.odb
read_sdc $::env(HULRX_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(HULRX_RESULTS)/6_final.spef

check_antennas
report_design_area

# awake and idle: the 32 MHz clock runs and every other input is static
set_power_activity -input -activity 0
report_power -digits 4
