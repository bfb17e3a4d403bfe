#!/usr/bin/env python3
"""CTLE boost figures on the extracted stage"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage_source  # noqa: E402

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
STAGES = ("s1", "s2")
OUTPUTS = ("outp", "outn")
NYQUIST_GHZ = 1.0
NEEDED = ["boost_low_bank_db", "boost_high_bank_db", "cp1_hand_ff", "cp2_hand_ff", "stage_wire_estimate_ff"] + [
    f"{stage}_{name}" for stage in STAGES for name in (
        "zero_hand_mhz", "pole1_hand_mhz", "pole2_hand_ghz", "peaking_hand_db", "boost_hand_db",
        "peaking_ac_db", "boost_ac_db")]

# Allow for the six digits that the deck echoes.
BOOST_AGREEMENT_DB = 0.01


class PostError(Exception):
    pass


def say(text):
    print(f"ctle_post: {text}", flush=True)


def read(path, what):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise PostError(f"cannot read the {what} {path}: {error.strerror}") from None


def figures(log, names):
    """The printed text of each named figure. Each must be printed exactly once, as a finite number."""
    found = {name: [] for name in names}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in found:
            found[match[1]].append(match[2])
    problems = []
    for name, texts in found.items():
        if not texts:
            problems.append(f"{name} is not printed")
        elif len(texts) > 1:
            problems.append(f"{name} is printed {len(texts)} times")
        elif not NUMBER.match(texts[0]) or not math.isfinite(float(texts[0])):
            problems.append(f"{name} is '{texts[0]}', not a number")
    if problems:
        raise PostError("run.log does not hold the deck's figures: " + "; ".join(problems))
    return {name: texts[0] for name, texts in found.items()}


def boost_db(zero_ghz, pole1_ghz, pole2_ghz, frequency_ghz=NYQUIST_GHZ):
    def magnitude(corner):
        return math.sqrt(1 + (frequency_ghz / corner) ** 2)
    return 20 * math.log10(magnitude(zero_ghz) / magnitude(pole1_ghz) / magnitude(pole2_ghz))


def report_table(stage, values, extracted):
    def shown(text):
        return f"{float(text):.4g}" if text != "" else ""

    zero, pole1, peaking = (values[f"{stage}_{name}"] for name in ("zero_hand_mhz", "pole1_hand_mhz", "peaking_hand_db"))
    rows = [
        ("Zero (MHz)", zero, zero, ""),
        ("First pole (MHz)", pole1, pole1, ""),
        ("Second pole (GHz)", values[f"{stage}_pole2_hand_ghz"], extracted["pole2"], ""),
        ("Output node (fF)", values[f"cp{stage[1]}_hand_ff"], extracted["cp"], ""),
        ("Peaking (dB)", peaking, peaking, values[f"{stage}_peaking_ac_db"]),
        ("Boost at 1 GHz (dB)", values[f"{stage}_boost_hand_db"], extracted["boost"], values[f"{stage}_boost_ac_db"]),
    ]
    lines = [f"## Stage {stage[1]}", "",
             "| Figure | Hand, estimated node | Hand, extracted node | AC |", "| --- | --- | --- | --- |"]
    lines += [f"| {label} | {shown(hand)} | {shown(again)} | {shown(ac)} |" for label, hand, again, ac in rows]
    return lines + [""]


def run(folder):
    # decide where ctle_stage came from
    cells = read(os.path.join(folder, "cells.spice"), "netlist")
    try:
        found = stage_source.source(cells)
        extracted_ff = {net: stage_source.net_capacitance_ff(cells, net) for net in OUTPUTS}
    except stage_source.SourceError as error:
        raise PostError(str(error)) from None
    say(f"ctle_stage is {found}")
    for net, capacitance in extracted_ff.items():
        if capacitance <= 0:
            raise PostError(f"the extraction holds no capacitance on {net}")

    # read the deck's figures
    values = figures(read(os.path.join(folder, "run.log"), "log"), NEEDED)
    say(f"read {len(values)} figures from run.log")

    # put the extracted outputs in place of the wire estimate inside the stage
    # The mean of the two sides is what a differential signal sees.
    estimate_ff = float(values["stage_wire_estimate_ff"])
    mean_ff = sum(extracted_ff.values()) / len(extracted_ff)
    printed = []
    for net in OUTPUTS:
        printed.append((f"ctle_stage_{net}_extracted_ff", extracted_ff[net]))
        printed.append((f"ctle_stage_{net}_estimate_ff", estimate_ff))

    # recompute each stage's second pole and boost on the extracted node
    report = [f"# CTLE stages at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", "",
              f"The stage is {found}. Its outputs hold {extracted_ff['outp']:.4g} fF (outp) and "
              f"{extracted_ff['outn']:.4g} fF (outn) in place of the {estimate_ff:g} fF estimate on each.", ""]
    for stage in STAGES:
        hand_cp = float(values[f"cp{stage[1]}_hand_ff"])
        zero = float(values[f"{stage}_zero_hand_mhz"]) / 1e3
        pole1 = float(values[f"{stage}_pole1_hand_mhz"]) / 1e3
        pole2 = float(values[f"{stage}_pole2_hand_ghz"])

        # check the deck's boost against this formula before reusing it
        again = boost_db(zero, pole1, pole2)
        if abs(again - float(values[f"{stage}_boost_hand_db"])) > BOOST_AGREEMENT_DB:
            raise PostError(f"{stage}_boost_hand_db is {values[stage + '_boost_hand_db']}, but its zero and poles give {again:.4f} dB")

        extracted_cp = hand_cp - estimate_ff + mean_ff
        extracted_pole2 = pole2 * hand_cp / extracted_cp
        extracted_boost = boost_db(zero, pole1, extracted_pole2)
        printed += [(f"{stage}_cp_hand_extracted_ff", extracted_cp),
                    (f"{stage}_pole2_hand_extracted_ghz", extracted_pole2),
                    (f"{stage}_boost_hand_extracted_db", extracted_boost)]
        report += report_table(stage, values, {"cp": extracted_cp, "pole2": extracted_pole2, "boost": extracted_boost})

    # write the report beside the run
    with open(os.path.join(folder, "ctle_report.md"), "w") as handle:
        handle.write("\n".join(report))
    say(f"wrote {os.path.join(folder, 'ctle_report.md')}")

    # print the figures, the bank's boost exactly as the deck printed it
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    print(f"boost_low_db = {values['boost_low_bank_db']}")
    print(f"boost_high_db = {values['boost_high_bank_db']}")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        sys.exit("ctle_post: give the run folder, or run under signoff, which sets SIGNOFF_DIR")
    try:
        run(folder)
    except PostError as error:
        sys.exit(f"ctle_post: {error}")


if __name__ == "__main__":
    main()
