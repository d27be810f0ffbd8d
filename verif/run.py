#!/usr/bin/env python3
import argparse
import ast
import json
import os
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VERIF = ROOT / "verif"
BUILD = ROOT / "build" / "verif"
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_tt.json"
DEFAULT_RTL = ROOT / "rtl"
TOPLEVEL = "rx_logic"
JTOL_PERIODS = 4
JTOL_MIN_WORDS = 256
LINE_TRACE_CYCLES = 32  # a transistor lane runs 21 ck250 cycles


class RunError(Exception):
    pass


def sources(rtl=DEFAULT_RTL):
    """The RTL files of a folder, packages first, since a module may import any of them."""
    rtl = Path(rtl).resolve()
    if not rtl.is_dir():
        raise RunError("RTL folder %s is missing" % rtl)
    files = sorted(rtl.glob("*.sv"), key=lambda path: (not path.name.endswith("_pkg.sv"), path.name))
    if not any(path.stem == TOPLEVEL for path in files):
        raise RunError("%s/%s.sv is missing" % (rtl, TOPLEVEL))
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


def simulate(module, params, settings, keep=False, testcase=None, rtl=DEFAULT_RTL):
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
        runner.build(sources=sources(rtl), hdl_toplevel=TOPLEVEL, build_dir=folder, always=True,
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

def case_names(module="logic_cases"):
    """Names of the cocotb tests in a module of verif/, in the order they are written."""
    path = VERIF / (module + ".py")
    names = []
    for node in ast.parse(path.read_text(), str(path)).body:
        if isinstance(node, ast.AsyncFunctionDef) and any(
                "cocotb.test" in ast.unparse(decorator) for decorator in node.decorator_list):
            names.append(node.name)
    if not names:
        raise RunError("%s holds no cocotb test" % path)
    return names


# Seconds each case took in a whole run, to balance groups; the three long-channel trainings
# share one training at 0 ppm, so they stay together.
CASE_SECONDS = {"relock_100_times": 64, "dead_channel_after_lock_returns": 25, "sparse_errors_hold_lock": 17,
                "lock_plus_300ppm_prbs31": 16, "user_data_holds_lock": 14, "registers_documented": 13,
                "lock_plus_300ppm": 12, "lock_minus_300ppm": 12, "walk_timeout_holds_code": 12}
TOGETHER = ("train_long_channel", "train_long_plus_300ppm", "train_long_minus_300ppm")
OTHER_CASE_SECONDS = 8
CASE_GROUPS = 2  # the whole bench takes about 5 minutes on one core


def case_groups(names, count):
    """Splits cases into groups of about equal run time, each in the order of the module."""
    units = [[name] for name in names if name not in TOGETHER]
    together = [name for name in names if name in TOGETHER]
    if together:
        units.append(together)
    units.sort(key=lambda unit: -sum(CASE_SECONDS.get(name, OTHER_CASE_SECONDS) for name in unit))
    groups = [[] for _ in range(min(count, len(units)))]
    for unit in units:
        lightest = min(groups, key=lambda group: sum(CASE_SECONDS.get(name, OTHER_CASE_SECONDS) for name in group))
        lightest += unit
    return [sorted(group, key=names.index) for group in groups]


def run_groups(args, params, wanted):
    """Runs groups of cases side by side, each in its own process and build folder."""
    runs = []
    groups = case_groups(wanted, args.groups)
    if len(groups) == 1:
        return simulate("logic_cases", params, {"command": "cases"}, keep=args.keep, testcase=",".join(wanted),
                        rtl=args.rtl)
    for number, group in enumerate(groups):
        stem = tempfile.mkdtemp(prefix="cases-%d-" % number, dir=BUILD)
        results, log = Path(stem) / "results.json", Path(stem) / "log.txt"
        command = [sys.executable, str(Path(__file__).resolve()), "cases", "--params", str(params), "--rtl",
                   str(args.rtl), "--case", ",".join(group), "--groups", "1", "--results", str(results)] + (["--keep"] if args.keep else [])
        with open(log, "w") as output:
            runs.append((group, Path(stem), subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT)))
    cases, summary, problems = [], [], []
    for group, folder, process in runs:
        process.wait()
        log = folder / "log.txt"
        if process.returncode:
            last = log.read_text(errors="replace").strip().splitlines()[-1:] if log.is_file() else []
            problems.append("the group %s ended with code %d (%s, log in %s)"
                            % (",".join(group), process.returncode, " ".join(last), log))
            continue
        try:
            data = json.loads((folder / "results.json").read_text())
            cases += [tuple(case) for case in data["cases"]]
            summary += data["summary"]
        except (OSError, ValueError, KeyError, TypeError) as problem:
            problems.append("the group %s left no readable results (%s, log in %s)" % (",".join(group), problem, log))
            continue
        if not args.keep:
            shutil.rmtree(folder, ignore_errors=True)
    if problems:
        raise RunError("; ".join(problems))
    order = {name: index for index, name in enumerate(wanted)}
    cases.sort(key=lambda case: order.get(case[0], len(order)))
    return cases, summary


def run_cases(args):
    params = check_params(args.params)
    known = case_names()
    wanted = args.case.split(",") if args.case else known
    unknown = [name for name in wanted if name not in known]
    if unknown:
        raise RunError("no case named %s" % ", ".join(unknown))
    if args.groups < 1:
        raise RunError("--groups must be at least 1")
    if args.groups > 1 and len(wanted) > 1:
        BUILD.mkdir(parents=True, exist_ok=True)
        cases, summary = run_groups(args, params, wanted)
    else:
        cases, summary = simulate("logic_cases", params, {"command": "cases"}, keep=args.keep,
                                  testcase=args.case, rtl=args.rtl)
    if args.results:
        Path(args.results).write_text(json.dumps({"cases": cases, "summary": summary}))
        return 0
    for line in summary:
        print("case %s: %s" % (line.pop("case"), ", ".join("%s=%s" % item for item in line.items())))
    failures = [(name, message) for name, message in cases if message is not None]
    for name, message in failures:
        print("failed %s: %s" % (name, message))
    missing = [name for name in wanted if name not in [case for case, _ in cases]]
    if missing or len(cases) != len(wanted):
        raise RunError("%d of %d cases ran, missing %s" % (len(cases), len(wanted), ", ".join(missing) or "none"))
    print("failures = %d" % len(failures))
    print("cases = %d" % len(cases))
    return 0


def run_command(args, settings):
    params = check_params(args.params)
    out = Path(args.out).resolve()
    settings = dict(settings, out=str(out), channel=args.channel)
    if out.exists():
        out.unlink()
    cases, _ = simulate("logic_runs", params, settings, keep=args.keep, testcase=settings["command"] + "_run",
                        rtl=args.rtl)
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
    cases.add_argument("--rtl", default=str(DEFAULT_RTL), help="folder of the RTL to simulate")
    cases.add_argument("--groups", type=int, default=CASE_GROUPS, help="groups of whole cases run side by side")
    cases.add_argument("--results", help=argparse.SUPPRESS)  # a group's cases and summary as JSON

    for name, text in (("train", "reset, training and lock"), ("lock", "bits checked after lock"),
                       ("jtol", "largest sinusoidal jitter inside the 1e-12 eye after lock")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--params", required=True)
        command.add_argument("--channel", choices=("long", "short"), default="long")
        command.add_argument("--out", required=True)
        command.add_argument("--keep", action="store_true")
        command.add_argument("--rtl", default=str(DEFAULT_RTL), help="folder of the RTL to simulate")
        if name in ("train", "lock"):
            command.add_argument("--ppm", type=float, default=0.0)
        if name == "train":
            command.add_argument("--trace-cycles", type=int, default=LINE_TRACE_CYCLES,
                                 help="ck250 cycles of steering and sign lines kept after lock")
            command.add_argument("--sign", action="store_true",
                                 help="after lock, turn the code back and forth across the nearest quadrant boundary")
        if name == "lock":
            command.add_argument("--bits", type=int, required=True)
        if name == "jtol":
            command.add_argument("--hz", default="1e6,2e6,1e7", help="comma-separated frequencies")
            command.add_argument("--periods", type=int, default=JTOL_PERIODS,
                                 help="jitter periods measured at each amplitude")
            command.add_argument("--min-words", type=int, default=JTOL_MIN_WORDS,
                                 help="words measured at each amplitude at least")

    args = parser.parse_args(argv)
    try:
        if args.command == "cases":
            return run_cases(args)
        settings = {"command": args.command}
        if args.command in ("train", "lock"):
            settings["ppm"] = args.ppm
        if args.command == "train":
            if args.trace_cycles < 2:
                parser.error("--trace-cycles must be at least one word (2)")
            settings.update(trace_cycles=args.trace_cycles, sign=args.sign)
        if args.command == "lock":
            if args.bits < 16:
                parser.error("--bits must be at least one word (16)")
            settings["bits"] = args.bits
        if args.command == "jtol":
            try:
                frequencies = [float(text) for text in args.hz.split(",")]
            except ValueError:
                parser.error("--hz takes comma-separated frequencies, not %r" % args.hz)
            if not frequencies or min(frequencies) <= 0:
                parser.error("--hz must be positive")
            if args.periods < 1 or args.min_words < 0:
                parser.error("--periods must be at least 1 and --min-words not negative")
            settings.update(hz=frequencies, periods=args.periods, min_words=args.min_words)
        return run_command(args, settings)
    except RunError as problem:
        print("error: %s" % problem, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
