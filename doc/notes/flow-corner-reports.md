# Flow reports that the bench reads

## Empty sections from the corner session

The first `flow/report_corner.tcl` wrapped each `report_checks` in OpenROAD's `with_output_to_variable` and wrote the variable into the report. Every section came out empty, with no error, because the reports did not reach the variable in `openroad`. The parser would then have failed on "a paths section holds no path", but a report that only counted sections would have passed. The script now writes each heading into the file itself and appends the timer's output to it with `sta::redirect_file_append_begin` and `sta::redirect_file_end`, and a command that fails inside a section stops the script.

## Endpoint descriptions on the next line

OpenSTA prints a long endpoint name on its own line and the description, such as `(recovery check against rising-edge clock ck4)`, on the line after it. The parser first read the description from the `Endpoint:` line alone, so it classed every recovery and removal path as setup or hold and stopped with "no recovery check among its paths". It now reads everything between `Endpoint:` and `Path Group:`. The test snippets in `tests/cases/flow` put the description on the next line, as the routed run does.

## Clean runs leave empty reports

With no violation, detailed route's DRC report (`5_route_drc.rpt`) and its antenna report (`drt_antennas.log`) are empty files, so an empty file cannot tell a clean run from one that stopped before writing. The parser therefore takes the counts from the route log (`5_2_route.log`): the last `DRT-0199 Number of violations` line, which must equal the entries of the DRC report, and the last `ANT-0002 Found N net violations` line, and it still requires both report files to exist.
