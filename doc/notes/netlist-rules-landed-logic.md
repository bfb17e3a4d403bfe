# Netlist rules on the landed logic

Both netlist rules fail on the logic of commit bc4c704, as the design review expects. `make synth` maps its 439 flops, finds ck4 on both edges and ck8 on the rising edge, and ends with 24 offending analog output bits and 440 reset offences.

The decoders of `pi_decode` and `ctle_map` sit after the `pi_code` and `boost` registers, so 24 of the 31 analog output bits come from gates. The other bits pass only because the tables make them equal to a register bit or to a constant.

| Output bits | Driven by |
|---|---|
| `pi_therm[0]` to `pi_therm[14]` | `$_MUX_`, `$_XOR_` and `$_XNOR_` gates |
| `pi_si` | an `$_XOR_` gate |
| `cs1[0]` to `cs1[3]`, `cs2[0]` to `cs2[3]` | `$_MUX_`, `$_OR_`, `$_AND_` and `$_ANDNOT_` gates |
| `pi_therm[15]`, `pi_sq`, `ctle_long` | the flops `pi_code[4]`, `pi_code[5]` and `boost[4]` (passed) |
| `rs1`, `rs2` | tied to 0 (passed) |

The logic has no synchroniser, which is one offence, and the pin R of every one of the 439 flops is driven by `rst_n` directly. The check lists each flop by its bit. Grouped by register, they are:

| Domain and edge | Registers | Flops |
|---|---|---|
| ck4 rising | `gearbox.ck8_high` | 1 |
| ck4 falling | `gearbox.held_data`, `gearbox.held_edges`, `pair_data`, `pair_edges` | 48 |
| ck8 rising | `word`, `pi_code`, `boost`, every register of `cdr`, `prbs_check`, `sequencer` and `registers` | 390 |

`tests/test_netlist_rules.sh` runs the same check as case `netlist_rules_product_logic`, which is listed in `tests/known_misses.txt` until the reworked logic lands.
