# Logic sources that all three tools read

The word layout package first held the edge pairing as packed-array parameters. Verilator and Yosys's read_slang accepted it, but Icarus 13 stops with "packed array parameters are not supported yet", so the reset test could not compile. The generator now writes the pairing as two functions with case tables (`edge_before`, `edge_after`), which every tool evaluates as constants in a generate loop.

Icarus also refused a variable bit select on a member of a packed struct as an assignment target, inside the PRBS7 checker's function. The function now builds plain vectors and packs them into the struct once at the end.

Several natural names are SystemVerilog keywords and were refused at parse time: `edge`, `checker`, `before` and `long`. The gearbox output is `edges`, the checker instance is `prbs_check`, and the long-mode output of `ctle_map` is `ctle_long`, as on the `rx_logic` port list.
