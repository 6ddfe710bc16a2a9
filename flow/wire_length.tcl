# Long wires buffered after the flow's own repair. Without it, detailed routing
# left met3 and met4 pieces of up to 600 um on nets whose sinks had a diode
# beside them (flow/sink_diodes.tcl), up to 2.9 times the ratio that one diode
# allows. With wires cut at 400 um none was left over that ratio.
estimate_parasitics -placement
repair_design -max_wire_length 400
