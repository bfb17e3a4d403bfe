# Long channel kept in short mode

The first runs of the logic bench on the typical-corner tables (model, with block tables from the schematic) failed the four tracking cases on the long channel: at ±200 ppm, with and without 0.2 UIpp at 2 MHz, training kept boost 15, the top short-mode setting, where the case asks for 16 or more. The same channel with no frequency offset trained at boost 17. The checker saw no error in any of these runs, because the model's static eye at boost 15 is still 378 mV and 0.92 UI, but the long channel must end in long mode.

The sequencer's sums, read from the Verilated logic in a separate run with the same tables, show the cause. At boost 15 the late fractions after a run and after a single bit were equal within a few counts of about 1,030 each: 537 and 534 with no offset, 521 and 522 at +200 ppm, and 528 and 539 at −200 ppm. The plain comparison therefore chose between short and long mode on noise, and with no offset one noise seed in eight also kept boost 15.

The sequencer now keeps a setting only when crossings after a run are less late than those after a single bit by at least 1/32 ("Lane logic registers", Training). With that change, 24 trainings on the long channel (seeds 1 to 8, at 0 and ±200 ppm) all ended at boost 17, and the logic bench passes every case at the typical corner.
