#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

import lane_measure as measure
import prbs

WAVE_FILE = "prbs_wave.txt"
SIGNALS = ["pad", "smp", "vdie", "ilane",
           "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7",
           "e0", "e1", "e2", "e3", "e4", "e5", "e6", "e7", "ck250"]
CTLE = "ctle"  # CTLE output, between the CTLE and the LA

# Time order of the bits in a word, as the lane delivers them; never searched
DATA_ORDER = ["d0", "d4", "d1", "d5", "d2", "d6", "d3", "d7"]

# The edge sample just ahead of each data bit above. E1 samples a quarter cycle ahead of D0,
# so e4 lies between the previous word's d7 and this word's d0.
EDGE_ORDER = ["e4", "e0", "e5", "e1", "e6", "e2", "e7", "e3"]

SKIP_WORDS = 2  # reset and pipeline fill
MIN_BITS = prbs.PERIOD


class WaveError(Exception):
    pass


# READING

def column_name(text):
    name = text.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wave(path, signals=SIGNALS, error=WaveError):
    if not os.path.isfile(path):
        raise error("%s is missing" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise error("%s is empty" % path)

    names = [column_name(text) for text in lines[0]]
    missing = [name for name in signals if name not in names[1:]]
    if missing:
        raise error("%s has no column for %s" % (path, ", ".join(missing)))

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) < len(names):
            raise error("%s line %d ends after %d of the %d columns, with no value for %s"
                        % (path, number, len(fields), len(names), ", ".join(names[len(fields):])))
        if len(fields) > len(names):
            raise error("%s line %d has %d columns, the header names %d"
                        % (path, number, len(fields), len(names)))
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise error("%s line %d: %s = %r is not a number" % (path, number, name, field))
            if not math.isfinite(value):
                raise error("%s line %d: %s = %s is not finite" % (path, number, name, field))
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise error("%s holds fewer than two time points" % path)

    table = np.array(rows)
    wave = {"time": table[:, 0]}
    for name in signals:
        wave[name] = table[:, names.index(name, 1)]
    if np.any(np.diff(wave["time"]) < 0):
        raise error("%s has time running backwards" % path)
    return wave


# MEASUREMENT

def measure_lane(wave, sent):
    t = wave["time"]
    ui = prbs.UI
    vth = 0.5 * measure.mean(t, wave["vdie"], t[0], t[-1])

    # Words
    captures = measure.falling_edges(t, wave["ck250"], vth)
    data_words = measure.words(t, wave["ck250"], [wave[name] for name in DATA_ORDER], vth)
    edge_words = measure.words(t, wave["ck250"], [wave[name] for name in EDGE_ORDER], vth)
    captures = captures[SKIP_WORDS:]
    data_words = data_words[SKIP_WORDS:]
    edge_words = edge_words[SKIP_WORDS:]
    width = len(DATA_ORDER)
    if len(data_words) * width < MIN_BITS:
        raise WaveError("the run gives %d data bits after the first %d words, fewer than %d"
                        % (len(data_words) * width, SKIP_WORDS, MIN_BITS))

    # Alignment to the sent bits
    data = [bit for word in data_words for bit in word]
    found = measure.compare(data, sent)
    whole_record = (t[0], t[-1])
    delay_sampler = measure.latency(t, wave["smp"], sent, ui, whole_record)
    delay_pad = measure.latency(t, wave["pad"], sent, ui, whole_record)

    # The lag fixes the first compared bit modulo the period. We take the latest sent bit that
    # reached the sampler before its word was captured, because the pipeline is far shorter than
    # a period.
    lag = 0 if found.lag is None else found.lag
    latest = math.floor((captures[0] - delay_sampler - 0.5 * ui) / ui)
    first_bit = latest - (latest - lag) % prbs.PERIOD

    # Words holding bits from before the first or after the last sent bit are left out
    lead = max(0, math.ceil(-first_bit / width))
    first_bit += lead * width
    count = max(0, min(len(data_words) - lead, (len(sent) - first_bit) // width))
    data_words = data_words[lead:lead + count]
    edge_words = edge_words[lead:lead + count]
    if count * width < MIN_BITS:
        raise WaveError("only %d data bits fall inside the sent pattern, fewer than %d"
                        % (count * width, MIN_BITS))

    data = [bit for word in data_words for bit in word]
    edges = [bit for word in edge_words for bit in word][1:]
    result = measure.compare(data, sent)
    last_bit = first_bit + len(data)

    # Windows of the compared bits
    def inside(start, stop):
        return max(start, t[0]), min(stop, t[-1])

    sampler_window = inside(first_bit * ui + delay_sampler, last_bit * ui + delay_sampler)
    opening = measure.eye(t, wave["smp"], sent, ui, sampler_window)

    # The pad mean is taken over whole pattern periods only. A PRBS7 period holds one more one
    # than zeros, but 240 bits of it can hold ten more, which alone reads as 16 mV at the pad.
    periods = len(data) // prbs.PERIOD
    pad_window = inside(first_bit * ui + delay_pad, (first_bit + periods * prbs.PERIOD) * ui + delay_pad)

    figures = {
        "errors": result.errors,
        "bits": result.bits,
        "edge_errors": measure.edge_errors(data, edges),
        "energy_pj_per_bit": measure.energy(t, wave["vdie"], wave["ilane"], *sampler_window, 1.0 / ui),
        "eye_height_mv": opening.height * 1e3,
        "eye_width_ui": opening.width,
        "pad_mean_mv": measure.mean(t, wave["pad"], *pad_window) * 1e3,
        "die_ripple_mvpp": measure.ripple(t, wave["vdie"], *sampler_window),
    }
    details = {
        "aligned": result.lag is not None,
        "first_bit": first_bit,
        "last_bit": last_bit,
        "delay_pad": delay_pad,
        "delay_sampler": delay_sampler,
        "sampler_window": sampler_window,
        "eye": opening,
    }
    return figures, details


def measure_ctle(wave, sent, details):
    """Vertical eye at the CTLE output over the bits compared at the sampler."""
    opening = measure.opening(wave["time"], wave[CTLE], sent, prbs.UI, details["first_bit"], details["last_bit"])
    return {
        "first_bit": details["first_bit"],
        "ctle_eye_height_mv": opening.height * 1e3,
        "ctle_eye_centre_ps": opening.centre * 1e12,
    }


# PLOT

def plot_eye(path, wave, figures, details, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    ui = prbs.UI
    t = wave["time"]
    start, stop = details["sampler_window"]
    delay = details["eye"].delay
    offsets = np.linspace(-0.5 * ui, 1.5 * ui, 201)
    first = math.ceil((start - delay) / ui)
    last = math.floor((stop - delay) / ui)

    traces = []
    for k in range(first, last):
        times = delay + k * ui + offsets
        if times[0] < t[0] or times[-1] > t[-1]:
            continue
        traces.append(np.column_stack((offsets / ui, np.interp(times, t, wave["smp"]) * 1e3)))

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.add_collection(LineCollection(traces, linewidths=0.6, colors="tab:blue", alpha=0.25,
                                       antialiased=False))
    axes.autoscale()
    axes.set_xlim(-0.5, 1.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("sampler input, differential (mV)")
    title = "Sampler input eye: %.0f mV high, %.2f UI wide, %d bits" % (
        figures["eye_height_mv"], figures["eye_width_ui"], len(traces))
    axes.set_title(title + ("\n" + label if label else ""))
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Bit errors, eye, energy and supply figures of a PRBS lane run")
    parser.add_argument("rundir", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--plot", metavar="PNG")
    parser.add_argument("--label", default="", help="second title line of the plot, naming the run")
    parser.add_argument("--bits", type=int, default=prbs.NBITS)
    parser.add_argument("--first", type=int, choices=(0, 1))
    parser.add_argument("--seed", type=lambda text: int(text, 0))
    args = parser.parse_args(argv)

    sent = prbs.sent_bits(args.seed, args.first, args.bits)
    try:
        wave = read_wave(os.path.join(args.rundir, WAVE_FILE), SIGNALS + [CTLE])
        figures, details = measure_lane(wave, sent)
        ctle_figures = measure_ctle(wave, sent, details)
    except (WaveError, ValueError) as problem:
        print("prbs_post: error: %s" % problem, file=sys.stderr)
        return 1

    if not details["aligned"]:
        print("prbs_post: the received data is stuck at one level, every bit counts as an error",
              file=sys.stderr)
    print("prbs_post: first compared bit %d, delay %.1f ps to the pad and %.1f ps to the sampler input"
          % (details["first_bit"], details["delay_pad"] * 1e12, details["delay_sampler"] * 1e12),
          file=sys.stderr)

    if args.plot:
        plot_eye(args.plot, wave, figures, details, args.label)

    figures.update(ctle_figures)

    for name, value in figures.items():
        if isinstance(value, int):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
