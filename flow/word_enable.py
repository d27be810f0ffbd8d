import argparse
import fnmatch
import json
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Registers that load at every ck250 edge, as named in the RTL. The SDC keeps them single cycle,
# except that the steering lines take the word logic in two periods at word edges, which holds
# only while they load from nothing but the late registers between word edges.
EDGE_REGISTERS = ("u_clocking.*", "u_gearbox.first_*", "u_pi_drive.t_q", "u_pi_drive.si_q", "u_pi_drive.sq_q")
STEERING_REGISTERS = ("u_pi_drive.t_q", "u_pi_drive.si_q", "u_pi_drive.sq_q")
LATE_REGISTERS = ("u_pi_drive.late_*",)
WORD_ENABLE = "u_clocking.phase_q"


class CheckError(Exception):
    pass


def elaborate(sources, top):
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "rtl.json"
        script = (
            f"read_slang --top {top} {' '.join(str(source) for source in sources)}; "
            f"hierarchy -top {top}; proc; flatten; opt_clean; write_json {netlist}"
        )
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if result.returncode != 0 or not netlist.exists():
            raise CheckError(f"yosys failed: {result.stderr.strip() or result.stdout.strip()}")
        return json.loads(netlist.read_text())["modules"][top]


def matches(aliases, patterns):
    return any(fnmatch.fnmatchcase(alias, pattern) for alias in aliases for pattern in patterns)


def registers(module, word_enable=WORD_ENABLE, edge=EDGE_REGISTERS, steering=STEERING_REGISTERS,
              late=LATE_REGISTERS):
    cells = module["cells"]
    names = {}
    for name, net in module["netnames"].items():
        names.setdefault(tuple(net["bits"]), []).append(name)
    driver = {}
    for name, cell in cells.items():
        for port, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][port]:
                    driver[bit] = cell

    # WORD ENABLE
    flops = [cell for cell in cells.values() if cell["type"] in ("$dff", "$adff", "$aldff", "$dffe", "$adffe")]
    if len(flops) != sum(1 for cell in cells.values() if "ff" in cell["type"]):
        raise CheckError("a register of another kind than plain or reset flops")
    enable = [cell for cell in flops if word_enable in names.get(tuple(cell["connections"]["Q"]), [])]
    if len(enable) != 1 or len(enable[0]["connections"]["Q"]) != 1:
        raise CheckError(f"no one-bit register {word_enable}")
    enable_flop = enable[0]
    enable = enable_flop["connections"]["Q"][0]
    toggle = driver.get(enable_flop["connections"]["D"][0])
    if toggle is None or toggle["type"] != "$not" or toggle["connections"]["A"] != [enable]:
        raise CheckError(f"{word_enable} does not toggle at every edge")

    late_bits = set()
    for cell in flops:
        q = cell["connections"]["Q"]
        if matches(names.get(tuple(q), []), late):
            late_bits.update(q)
    if not late_bits:
        raise CheckError(f"no late register {', '.join(late)}")

    # EVERY OTHER REGISTER
    word_bits = 0
    steering_bits = 0
    failures = []
    for cell in flops:
        q = cell["connections"]["Q"]
        aliases = names.get(tuple(q), [f"register of {len(q)} bits"])
        source = driver.get(cell["connections"]["D"][0])
        whole = (
            source is not None
            and source["type"] == "$mux"
            and source["connections"]["S"] == [enable]
            and source["connections"]["Y"] == cell["connections"]["D"]
        )
        if matches(aliases, steering):
            # between word edges D must come from the late registers alone
            if whole and set(source["connections"]["A"]) <= late_bits:
                steering_bits += len(q)
            else:
                failures.append(min(aliases, key=len))
            continue
        if matches(aliases, edge):
            continue
        # D must come whole from a mux that keeps Q while the enable is low
        if whole and source["connections"]["A"] == q:
            word_bits += len(q)
        else:
            failures.append(min(aliases, key=len))
    return word_bits, steering_bits, sorted(failures)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check that every register outside the edge set loads only with the word enable."
    )
    parser.add_argument("sources", nargs="*", type=Path, default=sorted((ROOT / "rtl").glob("*.sv")))
    parser.add_argument("--top", default="rx_logic")
    args = parser.parse_args(argv)
    try:
        word_bits, steering_bits, failures = registers(elaborate(args.sources, args.top))
    except CheckError as error:
        print(f"word enable: {error}", file=sys.stderr)
        return 1
    if failures:
        print(f"word enable: {', '.join(failures)} load without the word enable or, for the steering lines, "
              "from more than the late registers between word edges", file=sys.stderr)
        return 1
    if not word_bits or not steering_bits:
        print("word enable: no register loads with the word enable, or no steering line is found", file=sys.stderr)
        return 1
    print(f"word enable: {word_bits} register bits load only with {WORD_ENABLE}, "
          f"{steering_bits} steering and sign bits take only the late registers between word edges")
    return 0


if __name__ == "__main__":
    sys.exit(main())
