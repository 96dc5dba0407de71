# Port budgets after the clock tree

# Reread the constraints against the built tree, then repair and legalise
set ::clock_tree_built 1
read_sdc $::env(MARTA_SDC)
repair_timing_helper
detailed_placement
