# Generic netlist for the netlist rules

When `make synth` first wrote the generic netlist for the netlist rules with `write_json` in the middle of its script, the mapped netlist shrank from 4,766 to 4,747 cells, with the same logic. Yosys sorts the design when it writes it, and the mapping that follows depends on that order. The script now writes the JSON from a copy (`design -push-copy` and `design -pop`), and the mapped netlist is again the 4,766 cells of the script without it.
