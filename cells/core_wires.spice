* estimated wiring of the drawn leaves
.subckt core_wires in cout sin shp vss
Cwin in vss 5f $ input routing to the bump
Cwout cout vss 10f $ amplifier output to the PZC network
Cwsin sin vss 5f $ shaper input
Cwshp shp vss 10f $ shaper output to both comparators and the holder
.ends core_wires
