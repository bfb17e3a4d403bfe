#!/usr/bin/env python3
"""Known answers for the lane's agreement and offset figures"""
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane  # noqa: E402
import link  # noqa: E402

failures = 0


def check(name, good, detail=""):
    global failures
    print(f"PASS {name}" if good else f"FAIL {name}: {detail}")
    failures += not good


def raises(function, *args):
    try:
        function(*args)
    except (ValueError, TypeError, OSError):
        return True
    return False


# error as a share of the transistor figure, in both directions
check("agreement_model_high", abs(link.agreement_pct("120", "100") - 20) < 1e-9, link.agreement_pct("120", "100"))
check("agreement_model_low", abs(link.agreement_pct("80", "100") - 20) < 1e-9, link.agreement_pct("80", "100"))
check("agreement_factor_two", abs(link.agreement_pct(200, 100) - 100) < 1e-9, link.agreement_pct(200, 100))
check("agreement_against_transistors", abs(link.agreement_pct(100, 125) - 20) < 1e-9, link.agreement_pct(100, 125))
check("agreement_closed_eye_refused", raises(link.agreement_pct, 100, 0))
check("agreement_garbled_refused", raises(link.agreement_pct, "x", 100))
check("agreement_nan_refused", raises(link.agreement_pct, "nan", 100))

# worst sampling offset keeps its sign, whichever clock comes first
check("offset_worst_second", lane.worst_offset("0.05", "-0.12") == -0.12, lane.worst_offset("0.05", "-0.12"))
check("offset_worst_first", lane.worst_offset("-0.12", "0.05") == -0.12, lane.worst_offset("-0.12", "0.05"))
check("offset_positive_worst", lane.worst_offset(0.2, -0.1) == 0.2, lane.worst_offset(0.2, -0.1))
check("offset_garbled_refused", raises(lane.worst_offset, "0.1", "late"))
check("offset_nan_refused", raises(lane.worst_offset, "nan", "0.1"))
check("offset_none_refused", raises(lane.worst_offset))

# the slicer samples its aperture after the clock edge, and the phase wraps at half a UI
check("sampling_adds_aperture", abs(link.sampling_offset("-0.1446", "34.09") - (-0.07642)) < 1e-4,
      link.sampling_offset("-0.1446", "34.09"))
check("sampling_wraps", abs(link.sampling_offset(0.49, 10) - (-0.49)) < 1e-9, link.sampling_offset(0.49, 10))
check("sampling_garbled_refused", raises(link.sampling_offset, "early", 34))

# apertures come from the characterisation's slicer table
folder = tempfile.mkdtemp()
table = os.path.join(folder, "slicers.txt")
with open(table, "w") as handle:
    handle.write("# columns: slicer offset_mv aperture_ps\n0 -0.1 34.0\n1 0.1 36.5\n2 0 30\n3 0 31\n")
apertures = link.slicer_apertures(table)
check("apertures_read", apertures[0] == 34.0 and apertures[1] == 36.5, apertures)
with open(table, "w") as handle:
    handle.write("0 -0.1 34.0\n1 0.1\n2 0 30\n3 0 31\n")
check("apertures_short_line_refused", raises(link.slicer_apertures, table))
with open(table, "w") as handle:
    handle.write("0 -0.1 34.0\n2 0 30\n3 0 31\n")
check("apertures_missing_slicer_refused", raises(link.slicer_apertures, table))
check("apertures_missing_file_refused", raises(link.slicer_apertures, os.path.join(folder, "none.txt")))

# the lane carries data only with a locked, clean checker and clean bits
good = {"bit_errors": "0", "checker_errors": "0", "checker_bits": "144", "checker_lost_lock": "0"}
check("carried_clean", link.lane_carried_data(good))
check("carried_checker_error", not link.lane_carried_data({**good, "checker_errors": "1"}))
check("carried_bit_error", not link.lane_carried_data({**good, "bit_errors": "2"}))
check("carried_never_locked", not link.lane_carried_data({**good, "checker_bits": "0"}))
check("carried_lost_lock", not link.lane_carried_data({**good, "checker_lost_lock": "1"}))
check("carried_missing_figure", raises(link.lane_carried_data, {"bit_errors": "0"}))

# the lane bench prints the interpolators', the model's and both lanes' figures in one list, and a
# name that two of them print would leave signoff one of the two values
parts = [("the model", {"ber_decades": "700", "eye_snr_long": "14"}),
         ("the long lane", {"bit_errors": "0"}), ("the short lane", {"short_bit_errors": "0"})]
printed = link.joined(parts)
check("joined_in_order", list(printed) == ["ber_decades", "eye_snr_long", "bit_errors", "short_bit_errors"],
      list(printed))
try:
    link.joined(parts + [("the bench", {"eye_snr_long": "1"})])
    check("joined_repeat_refused", False, "accepted")
except SystemExit as stop:
    check("joined_repeat_refused", stop.code != 0, f"exit {stop.code}")

# the model's systematic trim codes reach the lane's ports, sign in trim_5 and magnitude LSB first
model = {"trim_code_sd0": "-1", "trim_code_sd1": "2", "trim_code_se0": "0", "trim_code_se1": "31",
         "trim_code_drawn_sd0": "-9"}
check("trim_codes_read", link.trim_codes(model) == [-1, 2, 0, 31], link.trim_codes(model))
levels, _ = lane.control_levels(5, 6, link.trim_codes(model))
check("trim_sd0_negative_one", [levels[f"trd0_{bit}"] for bit in range(6)] == [1, 0, 0, 0, 0, 1],
      [levels[f"trd0_{bit}"] for bit in range(6)])
check("trim_sd1_plus_two", [levels[f"trd1_{bit}"] for bit in range(6)] == [0, 1, 0, 0, 0, 0],
      [levels[f"trd1_{bit}"] for bit in range(6)])
check("trim_se0_zero", [levels[f"tre0_{bit}"] for bit in range(6)] == [0] * 6, [levels[f"tre0_{bit}"] for bit in range(6)])
check("trim_se1_full_scale", [levels[f"tre1_{bit}"] for bit in range(6)] == [1, 1, 1, 1, 1, 0],
      [levels[f"tre1_{bit}"] for bit in range(6)])
levels, _ = lane.control_levels(5, 6)
check("trim_default_zero", all(levels[f"{port}_{bit}"] == 0 for port in lane.TRIM_PORTS for bit in range(6)))
check("trim_every_port_driven", set(f"{port}_{bit}" for port in lane.TRIM_PORTS for bit in range(6))
      <= set(lane.lane_ports()), "a trim port is missing from rx_lane")
check("trim_missing_refused", raises(link.trim_codes, {key: value for key, value in model.items() if key != "trim_code_se0"}))
check("trim_garbled_refused", raises(link.trim_codes, dict(model, trim_code_sd1="x")))
check("trim_fraction_refused", raises(link.trim_codes, dict(model, trim_code_sd1="1.5")))
check("trim_beyond_refused", raises(link.trim_codes, dict(model, trim_code_sd1="32")))
check("trim_three_codes_refused", raises(lane.control_levels, 5, 6, [0, 0, 0]))

sys.exit(1 if failures else 0)
