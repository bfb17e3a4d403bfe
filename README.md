# amity-rx

amity-rx is the host-side receive lane of a CDR chip for the electrical side of an optical module. It takes 2 Gb/s NRZ from two pads to a 16-bit word at 125 MHz, in SKY130 at 1.8 V ±5% over a junction range of −40 to 100 °C. One lane serves both a short trace to a nearby host and a long board route. The lane equalises with a two-stage source-degenerated CTLE, samples with four half-rate StrongARM slicers placed by two current-mode phase interpolators, and demultiplexes each slicer stream to 250 MHz. Every block up to the demultiplexer outputs is hand-written ngspice SPICE on the kit's devices.

```
 pads   rx_pad x2 ── rx_term ── ctle (stage 1 ─┬─ stage 2 ─┬─) ── slicer x4 ── demux x4 ── d[7:0], e[7:0] @250 MHz
 (100 Ω diff)        AC coupling                └─ bypass ──┘      ▲   ▲
                                                                   │   │
 bench I/Q 1 GHz ── clk_in ── pi_data ── clkbuf ──────────────────┘   │
                             pi_edge ── clkbuf ──────────────────────┘
                                          data clock ── divider ── 500, 250, 125 MHz
```

The bench supplies the 50 µA reference current, the four 1 GHz clock phases and the transmitter. The SystemVerilog logic (gearbox, PRBS7, registers, training and the bang-bang CDR) and the link model are not written yet. Until they are, the lane's boost setting and PI code come from a recorded sweep at the typical corner (`make lane-sweep`, written to `doc/records/lane_sweep.md`), and the same codes are applied at the slow and fast corners. The sweep chose boost 20 and code 56 in long mode and boost 8 and code 10 in short mode, which put the data clock within 0.04 UI of the transistor eye's centre at typical.

The lane benches compare the demultiplexed bits with the PRBS7 that was sent, and also require every edge bit between two equal data bits to match them, so a slipped or dead edge path counts as bit errors. A run is 320 UI, of which 272 (long) or 288 (short) bits are compared after the channel flight and settling. ngspice's devices are silent in transient, so a run with no errors proves no low error rate.

## Results

Every figure below comes from the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the rows that the specification sets on the extracted CTLE stay open. The run that made each figure is named beside it.

RESULTS_TABLE

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Blocks

| Block | File | Design |
|---|---|---|
| rx_pad | `spice/rx_pad.sp` | ESD diodes and the pad plate, 200 fF a side at typical |
| rx_term | `spice/rx_term.sp` | 100 Ω differential in res_generic_po to a centre tap, 2.5 pF MIM coupling, 80 kΩ res_high_po bias to vcm |
| bias | `spice/bias.sp` | V/R reference that holds I·R of every res_high_po load to a fraction of vdd, and vcm from an input-device replica |
| ctle_stage | `spice/ctle_stage.sp` | Split-tail NMOS pair with switched Rs and Cs banks, res_high_po loads and a load header |
| ctle | `spice/ctle.sp` | Two stages and a transmission-gate bypass of stage 2 for short mode |
| slicer | `spice/slicer.sp` | StrongARM with nfet_01v8_lvt and an SR latch of NAND gates |
| clk_in | `spice/clk_in.sp` | CML buffers and RC poles that slow the bench phases to quadrature clocks with quarter-period edges |
| pi | `spice/pi.sp` | Sixteen current-steering unit cells with sign swaps and resistive loads |
| clkbuf | `spice/clkbuf.sp` | Three limiting CML stages and a CMOS converter, driving two slicers and the divider |
| divider | `spice/divider.sp` | Synchronous divide by 2, 4 and 8 from the data clock |
| demux | `spice/demux.sp` | 1:4 per slicer stream in single-phase clocked flops, retimed onto the data clock (`doc/demux_timing.md`) |
| rx_lane | `spice/rx_lane.sp` | The whole lane |

The boost setting b (0 to 31) maps to the bank codes of both stages through `spice/ctle_map.csv`. Settings 0 to 15 are short mode, with stage 2 powered down and bypassed, and 16 to 31 are long mode. The PI code c (0 to 63) selects quadrant c[5:4] and step c[3:0], one step being 1/32 UI.

## Channels

The channels are the project's own models of a stripline pair (εr 4.8, tan δ 0.02, 360 µm between planes, 17 µm copper, 115 µm wide), cut to 4 dB and 14 dB of loss at 1 GHz. The channel tool writes them as ngspice subcircuits at build time, and `doc/notes/channel-model.md` describes the model. No compliance with a standard is claimed.

![Channel loss](doc/plots/channel_loss.png)

## Running it

You need the tools of this machine: ngspice, g++, make, Python 3 and the SKY130 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command that judges its figures against the specification's rows. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, this runs the whole lane at the typical corner (long channel, long mode) and prints its results, in 15 to 25 minutes of one core:

```
make lane
```

This runs the project's tests and then the whole sign-off run, and is what CI calls:

```
make check
```

`make tables` writes the kit's gm/ID and FO4 tables that the sizes cite (`doc/kit_tables.md`). `make term`, `make ctle`, `make op`, `make slicer`, `make slicer_offset`, `make pi` and `make lane_short` each run one bench at `CORNER` (default `tt_027C_1v80`). The plot scripts in `tools/` need matplotlib, which CI does not install.

## Documents

- `doc/design_review.rst` holds the design review of the plan, with the test or run that covers each finding.
- `doc/notes/` keeps each design failure with its cause and fix.
- `doc/demux_timing.md` gives the demultiplexer connections, the exact bit order and the timing margins.
- The design equations follow "Continuous-Time Linear Equalizer (CTLE)", section Source-Degenerated CTLE.
