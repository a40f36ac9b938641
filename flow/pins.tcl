# Hayslew gain decoder pins

# Fix every pin where the channel macro's wires meet it. Left to the placer,
# the pins moved to other edges whenever the cells changed.
place_pin -pin_name gain1 -layer Metal2 -location {56.7 115.56} -force_to_die_boundary
place_pin -pin_name pdb -layer Metal2 -location {57.54 115.56} -force_to_die_boundary
place_pin -pin_name gain0 -layer Metal3 -location {0.36 58.08} -force_to_die_boundary
place_pin -pin_name pd -layer Metal3 -location {0.36 59.04} -force_to_die_boundary
place_pin -pin_name pdo -layer Metal3 -location {114.84 57.12} -force_to_die_boundary
place_pin -pin_name sel0 -layer Metal3 -location {114.84 58.08} -force_to_die_boundary
place_pin -pin_name sel6 -layer Metal3 -location {114.84 59.04} -force_to_die_boundary
place_pin -pin_name sel12 -layer Metal3 -location {114.84 60} -force_to_die_boundary
