# Antenna check of the final database

read_db $::env(FINAL_ODB)
check_antennas -report_file $::env(ANTENNA_REPORT)
