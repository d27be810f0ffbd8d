#!/usr/bin/env python3
import argparse
import json
import os
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VERIF = ROOT / "verif"
BUILD = ROOT / "build" / "verif"
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_tt.json"
TOPLEVEL = "rx_logic"
CASES = 13


class RunError(Exception):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOPLEVEL for path in files):
        raise RunError("rtl/%s.sv is missing" % TOPLEVEL)
    return files


def check_params(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise RunError("model parameter file %s is missing" % path)
    sys.path.insert(0, str(ROOT))
    from model import params as model_params
    try:
        model_params.load(str(path))
    except model_params.ParamsError as problem:
        raise RunError(str(problem))
    return path


def simulate(module, params, settings, keep=False, testcase=None):
    """Builds rx_logic with Icarus and runs a cocotb module; returns the results and the summary lines."""
    from cocotb_tools.runner import get_runner

    BUILD.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=module + "-", dir=BUILD))
    summary = folder / "summary.jsonl"
    results = folder / "results.xml"
    sys.path.insert(0, str(VERIF))
    environment = {"FORCML_PARAMS": str(params), "FORCML_SUMMARY": str(summary),
                   "FORCML_RUN": json.dumps(settings)}
    try:
        runner = get_runner("icarus")
        runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=folder, always=True,
                     timescale=("1ns", "1ps"))
        try:
            runner.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=folder, test_dir=folder,
                        results_xml=str(results), extra_env=environment, testcase=testcase)
        except SystemExit as stop:
            if stop.code:
                raise RunError("the simulation of %s ended with code %s" % (module, stop.code))
        if not results.is_file():
            raise RunError("the simulation of %s wrote no results" % module)
        cases = read_results(results)
        lines = summary.read_text().splitlines() if summary.is_file() else []
        return cases, [json.loads(line) for line in lines]
    finally:
        if not keep:
            shutil.rmtree(folder, ignore_errors=True)


def read_results(path):
    """(name, failure message or None) for every test case in a cocotb results file."""
    cases = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if failure is not None:
            message = failure.get("message") or (failure.text or "").strip().splitlines()[-1:] or ["failed"]
            cases.append((case.get("name"), message if isinstance(message, str) else message[0]))
        else:
            cases.append((case.get("name"), None))
    return cases


# COMMANDS

def run_cases(args):
    params = check_params(args.params)
    cases, summary = simulate("logic_cases", params, {"command": "cases"}, keep=args.keep,
                              testcase=args.case)
    for line in summary:
        print("case %s: %s" % (line.pop("case"), ", ".join("%s=%s" % item for item in line.items())))
    failures = [(name, message) for name, message in cases if message is not None]
    for name, message in failures:
        print("failed %s: %s" % (name, message))
    expected = len(args.case.split(",")) if args.case else CASES
    if len(cases) != expected:
        raise RunError("%d of %d cases ran" % (len(cases), expected))
    print("failures = %d" % len(failures))
    print("cases = %d" % len(cases))
    return 0


def run_command(args, settings):
    params = check_params(args.params)
    out = Path(args.out).resolve()
    settings = dict(settings, out=str(out), channel=args.channel)
    if out.exists():
        out.unlink()
    cases, _ = simulate("logic_runs", params, settings, keep=args.keep, testcase=settings["command"] + "_run")
    if not out.is_file():
        problems = "; ".join(message for _, message in cases if message) or "no output"
        raise RunError("%s wrote no %s: %s" % (settings["command"], out, problems))
    failed = [message for _, message in cases if message]
    if failed:
        raise RunError("%s: %s" % (settings["command"], failed[0]))
    for key, value in json.loads(out.read_text()).items():
        if not isinstance(value, (list, dict)):
            print("%s = %s" % (key, value))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx_logic on Icarus around the lane model")
    commands = parser.add_subparsers(dest="command", required=True)

    cases = commands.add_parser("cases", help="the logic bench's cases")
    cases.add_argument("--params", default=str(DEFAULT_PARAMS))
    cases.add_argument("--case", help="comma-separated case names, all when absent")
    cases.add_argument("--keep", action="store_true", help="keep the build folder")

    for name, text in (("train", "reset, training and lock"), ("lock", "bits checked after lock"),
                       ("jtol", "largest sinusoidal jitter with no error after lock")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--params", required=True)
        command.add_argument("--channel", choices=("long", "short"), default="long")
        command.add_argument("--out", required=True)
        command.add_argument("--keep", action="store_true")
        if name in ("train", "lock"):
            command.add_argument("--ppm", type=float, default=0.0)
        if name == "lock":
            command.add_argument("--bits", type=int, required=True)
        if name == "jtol":
            command.add_argument("--hz", type=float, default=2e6)

    args = parser.parse_args(argv)
    try:
        if args.command == "cases":
            return run_cases(args)
        settings = {"command": args.command}
        if args.command in ("train", "lock"):
            settings["ppm"] = args.ppm
        if args.command == "lock":
            if args.bits < 16:
                parser.error("--bits must be at least one word (16)")
            settings["bits"] = args.bits
        if args.command == "jtol":
            if args.hz <= 0:
                parser.error("--hz must be positive")
            settings["hz"] = args.hz
        return run_command(args, settings)
    except RunError as problem:
        print("error: %s" % problem, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
