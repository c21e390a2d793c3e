* RC storage nodes with a closed-form critical charge

* node held high through 20 kOhm, 10 fF to ground
.subckt rc_node_high wl bl blb q qb vdd vss
Rhold q vdd 20k
Cnode q vss 10f
Rother qb vss 20k
Cother qb vss 10f
.ends rc_node_high

* node held low through 20 kOhm, 15 fF to ground
.subckt rc_node_low wl bl blb q qb vdd vss
Rhold q vss 20k
Cnode q vss 15f
Rother qb vdd 20k
Cother qb vss 10f
.ends rc_node_low

* node held high through 2 kOhm, 1 fF to ground, which follows the strike current
.subckt rc_node_fast wl bl blb q qb vdd vss
Rhold q vdd 2k
Cnode q vss 1f
Rother qb vss 20k
Cother qb vss 10f
.ends rc_node_fast
