* wiring of the drawn leaves, carried by their extraction
.subckt core_wires in cout sin shp vss
.ends core_wires
