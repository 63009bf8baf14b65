# A drawn cell and its schematic, for the stress tracing tests

[[cell]]
name = "buffer"
schematic = "tests/cases/stress_trace_schematic.spice"

[[cell]]
name = "sense"
layout = "build/layout/sense.gds"
schematic = ["tests/cases/stress_trace_schematic.spice"]
