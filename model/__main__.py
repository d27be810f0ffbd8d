import argparse
import os
import sys

# One core: the BLAS behind numpy and scipy would otherwise start a thread for each core.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

from . import blocks, budget, eye, fit, params  # noqa: E402
from . import pulse as superposition  # noqa: E402

CAVEAT = "# estimate from the model for %s"


def sampler_pulse(parameters, channel, setting):
    return superposition.sampler_view(parameters.ctle_pulse(channel, setting), parameters.limiter,
                                      parameters.aperture_s)


def bathtub(parameters, pulse, args):
    return eye.statistical(pulse, args.noise_mv * 1e-3, args.rj_ps * 1e-12, parameters.offset_v)


def show(name, value, form="%.4g"):
    print(("%s = " + form) % (name, value))


# COMMANDS

def command_params(args):
    fitted = fit.fit(blocks.read(args.blockdir), args.generator)
    params.write(fitted, args.out)
    la = fitted["limiter"]
    show("la_small_signal_gain", la["small_signal_gain"])
    show("la_gain_at_zero", la["gain_at_zero"])
    show("la_limit_mv", la["limit_mv"])
    for stage, tau in enumerate(la["tau_ps"], start=1):
        show("la_tau%d_ps" % stage, tau)
    show("la_dc_fit_rms_mv", la["dc_fit_rms_mv"])
    for size, result in sorted(la["step_fit"].items()):
        show("la_step_%s_fit_rms_percent" % size, result["rms_percent"])


def command_eye(args):
    parameters = params.load(args.params)
    opening = eye.deterministic(parameters, args.channel, args.setting)
    pulse = sampler_pulse(parameters, args.channel, args.setting)
    pda = eye.peak_distortion(pulse)
    tub = bathtub(parameters, pulse, args)

    sample_s = parameters.data_ps[args.code] * 1e-12 + parameters.sample_delay_s
    show("model_eye_width_ui", opening.width, "%.3f")
    show("model_eye_height_mv", opening.height * 1e3, "%.1f")
    show("model_delay_ps", opening.delay * 1e12, "%.1f")
    show("sample_phase_ui", ((sample_s - opening.delay) % superposition.UI) / superposition.UI, "%.3f")
    show("pda_eye_width_ui", pda.width, "%.3f")
    show("pda_eye_height_mv", pda.height_v * 1e3, "%.2f")
    print(CAVEAT % tub.caveat())
    show("stat_eye_width_ui", tub.width_ui(), "%.3f")
    show("code_log10_ber", tub.at(eye.code_phase_s(parameters, pulse, args.code)), "%.2f")


def command_ber(args):
    parameters = params.load(args.params)
    histogram = eye.read_histogram(args.codes)
    pulse = sampler_pulse(parameters, args.channel, args.setting)
    tub = bathtub(parameters, pulse, args)
    print(CAVEAT % (tub.caveat() + ", dither from the locked codes of " + args.codes))
    show("log10_ber", eye.ber_at_codes(parameters, pulse, tub, histogram), "%.2f")
    worst, early, late = eye.timing_margin_at_codes(parameters, pulse, tub, histogram)
    show("timing_margin_1e12_ps", worst * 1e12, "%.1f")
    show("timing_margin_early_ps", early * 1e12, "%.1f")
    show("timing_margin_late_ps", late * 1e12, "%.1f")


def command_short(args):
    parameters = params.load(args.params)
    tub = bathtub(parameters, sampler_pulse(parameters, "short", "short"), args)
    print(CAVEAT % (tub.caveat() + ", eye width at 1e-12"))
    show("short_eye_width_ui", tub.width_ui(), "%.3f")


def command_budget(args):
    parameters = params.load(args.params)
    histogram = eye.read_histogram(args.codes) if args.codes else None
    pda = eye.peak_distortion(sampler_pulse(parameters, args.channel, args.setting))
    print(budget.report(parameters, pda, histogram))


# ARGUMENTS

def parser():
    top = argparse.ArgumentParser(prog="python3 -m model", description="Link model of the forcml lane")
    commands = top.add_subparsers(dest="command", required=True)

    fitting = commands.add_parser("params", help="fit the block results and write the parameters")
    fitting.add_argument("blockdir")
    fitting.add_argument("out")
    fitting.add_argument("--generator", default=fit.GENERATOR, help="what the 'about' key names as the generator")
    fitting.set_defaults(run=command_params)

    def analysis(name, run, helptext, channel=True, code=False, codes=None):
        sub = commands.add_parser(name, help=helptext)
        sub.add_argument("params")
        if channel:
            sub.add_argument("--channel", choices=blocks.CHANNELS, default="long")
            sub.add_argument("--setting", choices=blocks.SETTINGS, required=True)
        if code:
            sub.add_argument("--code", type=int, choices=range(blocks.CODES), required=True, metavar="0..63")
        if codes is not None:
            sub.add_argument("--codes", required=codes, metavar="HISTOGRAM.json")
        sub.add_argument("--rj-ps", type=float, default=budget.RJ_RMS_PS)
        sub.add_argument("--noise-mv", type=float, default=budget.NOISE_RMS_MV)
        sub.set_defaults(run=run)

    analysis("eye", command_eye, "deterministic, peak-distortion and statistical eyes", code=True)
    analysis("ber", command_ber, "error rate at the histogram of locked codes", codes=True)
    analysis("short", command_short, "statistical eye of the short channel in the short setting", channel=False)
    analysis("budget", command_budget, "timing and voltage budget tables", codes=False)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (blocks.BlockError, params.ParamsError, ValueError) as problem:
        print("model: error: %s" % problem, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
