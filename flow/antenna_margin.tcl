# Diodes go on every net within 30% of its antenna ratio here, because the detailed routes run
# longer than the global estimate and a repair after detailed routing costs a second pin access.
repair_antennas -ratio_margin 30 -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
