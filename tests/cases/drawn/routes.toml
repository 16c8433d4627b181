# Drawn route of the reader's test case: a met3 route that turns at 200 um
# and drops to met2 at 400 um.

[[route]]
name = "case_m3_m2_600"
set = "drawn"
layer = "met3"
width_um = "min"
length_um = 600
load_ff = 20
turn_at_um = 200
via_at_um = 400
via_layer = "met2"
