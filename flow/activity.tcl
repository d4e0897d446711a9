# Switching activity for the final power report

# toggle every data input on a set share of ref cycles
set_power_activity -input -activity $::env(TLINE_INPUT_ACTIVITY)
