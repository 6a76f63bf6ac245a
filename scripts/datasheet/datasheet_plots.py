#!/usr/bin/env python3
import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))

import measure  # noqa: E402
import model_measure  # noqa: E402
from datasheet_runs import DatasheetError, Run, fill_section, point_folder  # noqa: E402

RANGES = ((0, "low range, 0 to 4 mA"), (1, "high range, 0 to 16 mA"))
SIZE_LIMIT = 100_000

# Written in place of a figure whose run was not given
NOT_GIVEN = {
    "transfer": "Stack current against code: not plotted, as no linearity run was given.",
    "linearity_nominal": "DNL and INL on nominal devices: not plotted, as no linearity run was given.",
    "linearity_worst_sample": "DNL and INL of the worst mismatch sample: not plotted yet. It needs the linearity "
                              "samples of a whole sign-off run (`make datasheet MISMATCH_RUN=build/signoff/stack_bias`).",
    "linearity_worst_inl_sample": "DNL and INL of the mismatch sample with the largest |INL|: not plotted yet, "
                                  "for the same reason.",
    "settling": "Settling waveform: not plotted, as no settling run was given.",
    "ripple": "Ripple rejection against frequency: not plotted, as no ripple run was given.",
    "model": "Model against transistors: not plotted, as no model run was given.",
}


def reading(function):
    """Turn the measurement library's errors into this script's."""
    def wrapped(*args, **kwargs):
        try:
            return function(*args, **kwargs)
        except measure.MeasureError as error:
            raise DatasheetError(str(error))
    wrapped.__name__ = function.__name__
    wrapped.__doc__ = function.__doc__
    return wrapped


# DATA

@reading
def read_transfer(point):
    """Stack current at codes 0 to 63 of both ranges, from the linearity staircase."""
    currents = {}
    for range_bit, _ in RANGES:
        name = f"linearity_{range_bit}.txt"
        time, vectors = measure.complex_columns(*measure.read_wrdata(os.path.join(point, name)))
        if "code" not in vectors or "istack" not in vectors:
            raise DatasheetError(f"{name}: code or istack missing")
        means = measure.staircase(time, vectors["code"], vectors["istack"])
        currents[range_bit] = measure.by_code(means, measure.CODES + 1)
    return currents


@reading
def transfer_errors(currents):
    """{range: (DNL list, INL list)} in LSB."""
    return {range_bit: measure.transfer_errors(values) for range_bit, values in currents.items()}


def largest(values):
    return max(abs(value) for value in values)


def worst_sample(run, bench="linearity", by="dnl"):
    """(corner, sample, errors) of the sample with the largest |DNL| (or |INL|) in either range."""
    index = {"dnl": 0, "inl": 1}[by]
    worst = None
    for corner in sorted(run.points.get(bench, {})):
        for sample in run.samples(bench, corner):
            errors = transfer_errors(read_transfer(point_folder(run, bench, corner, sample)))
            error = max(largest(pair[index]) for pair in errors.values())
            if worst is None or error > worst[0]:
                worst = (error, corner, sample, errors)
    if worst is None:
        raise DatasheetError(f"{run.folder}: {bench} ran no mismatch sample")
    return worst[1:]


@reading
def read_settling(point):
    """(time, stack current, [(start, stop, up)]) of the full-scale code step."""
    time, vectors = measure.complex_columns(*measure.read_wrdata(os.path.join(point, "settling.txt")))
    if "istack" not in vectors:
        raise DatasheetError("settling.txt: istack missing")
    edges = [(start, stop, label > 0.5) for start, stop, label in measure.read_rows(os.path.join(point, "edges.txt"), 3)]
    for start, stop, _ in edges:
        if not time[0] <= start < stop <= time[-1] * 1.000001:
            raise DatasheetError(f"edge from {start} to {stop} s lies outside the waveform")
    return time, vectors["istack"], edges


@reading
def read_ripple(point):
    """{range: (frequency, rejection in dB below the ripple)} from the VDDA-to-VG1 sweep."""
    result = {}
    for range_bit, _ in RANGES:
        name = f"ripple_{range_bit}.txt"
        frequency, vectors = measure.complex_columns(*measure.read_wrdata(os.path.join(point, name)))
        gate, supply = vectors.get("v(vg1)"), vectors.get("v(vdda)")
        if gate is None or supply is None:
            raise DatasheetError(f"{name}: v(vg1) or v(vdda) missing")
        rejection = []
        for g, s in zip(gate, supply):
            if abs(g) == 0 or abs(s) == 0:
                raise DatasheetError(f"{name}: zero response")
            rejection.append(-20 * math.log10(abs(g) / abs(s)))
        result[range_bit] = (frequency, rejection)
    return result


@reading
def read_model(point):
    """{range: (model currents, transistor currents)} of codes 0 to 63, from the model testbench."""
    model = model_measure.model_currents(os.path.join(point, "model_codes.txt"))
    circuit = model_measure.circuit_currents(point)
    return {range_bit: (model[range_bit], circuit[range_bit]) for range_bit, _ in RANGES}


# PLOTS

def run_words(run, bench, corner, samples="nominal devices"):
    return f"{bench}, {corner}, {samples}, {run.commit_words()}, {run.view(bench)}"


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})
    size = os.path.getsize(path)
    if size > SIZE_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, over {SIZE_LIMIT}")


def plot_transfer(pyplot, currents, path):
    figure, axes = pyplot.subplots(1, 2, figsize=(7.5, 3))
    for axis, (range_bit, label) in zip(axes, RANGES):
        codes = range(len(currents[range_bit]))
        ideal_lsb = (16e-3 if range_bit else 4e-3) / measure.CODES
        axis.plot(codes, [value * 1e3 for value in currents[range_bit]], ".", markersize=3, label="stack current")
        axis.plot(codes, [code * ideal_lsb * 1e3 for code in codes], "-", linewidth=0.8, label="ideal")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("code")
        axis.set_ylabel("stack current (mA)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    save(figure, path)
    pyplot.close(figure)


def plot_errors(pyplot, errors, title, path):
    figure, axes = pyplot.subplots(2, 1, figsize=(7, 4), sharex=True)
    for range_bit, label in RANGES:
        dnl, inl = errors[range_bit]
        axes[0].step(range(1, len(dnl) + 1), dnl, where="mid", linewidth=0.8, label=label)
        axes[1].plot(range(len(inl)), inl, linewidth=0.8, label=label)
    for axis, name in zip(axes, ("DNL (LSB)", "INL (LSB)")):
        axis.axhline(0.5, color="grey", linewidth=0.6, linestyle="--")
        axis.axhline(-0.5, color="grey", linewidth=0.6, linestyle="--")
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=9)
    axes[0].legend(fontsize=7)
    axes[1].set_xlabel("code")
    save(figure, path)
    pyplot.close(figure)


def plot_settling(pyplot, time, current, edges, path):
    band = 16e-3 / measure.CODES
    figure, axes = pyplot.subplots(1, 1 + len(edges), figsize=(7.5, 3),
                                   gridspec_kw={"width_ratios": [2] + [1] * len(edges)})
    axes[0].plot([t * 1e6 for t in time], [i * 1e3 for i in current], linewidth=0.8)
    axes[0].set_xlabel("time (us)")
    axes[0].set_ylabel("stack current (mA)")
    axes[0].set_title("code 0 to 63 and back, high range", fontsize=9)
    for axis, (start, stop, up) in zip(axes[1:], edges):
        pairs = [(t, i) for t, i in zip(time, current) if start - 0.5e-6 <= t <= min(stop, start + 6e-6)]
        final = [i for t, i in zip(time, current) if stop - 1e-6 <= t <= stop]
        level = sum(final) / len(final)
        axis.plot([(t - start) * 1e6 for t, _ in pairs], [(i - level) / band for _, i in pairs], linewidth=0.8)
        axis.axhline(1, color="grey", linewidth=0.6, linestyle="--")
        axis.axhline(-1, color="grey", linewidth=0.6, linestyle="--")
        axis.axvline(5, color="red", linewidth=0.6, linestyle=":")
        axis.set_ylim(-4, 4)
        axis.set_xlabel("time after the step (us)")
        axis.set_ylabel("error (LSB)")
        axis.set_title("step up" if up else "step down", fontsize=9)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(figure, path)
    pyplot.close(figure)


def plot_ripple(pyplot, ripple, path):
    figure, axis = pyplot.subplots(figsize=(6, 3))
    for range_bit, label in RANGES:
        frequency, rejection = ripple[range_bit]
        axis.semilogx(frequency, rejection, linewidth=0.9, label=label)
    axis.axvspan(1e6, 100e6, color="grey", alpha=0.15, linewidth=0)
    axis.axhline(30, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("rejection at VG1 (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, path)
    pyplot.close(figure)


def plot_model(pyplot, currents, path):
    figure, axes = pyplot.subplots(1, 2, figsize=(7.5, 3))
    for (range_bit, label), colour in zip(RANGES, ("tab:blue", "tab:orange")):
        model, circuit = currents[range_bit]
        codes = range(len(model))
        full_scale = model_measure.FULL_SCALE_A[range_bit]
        axes[0].plot(codes, [value * 1e3 for value in circuit], ".", color=colour, markersize=3,
                     label=f"transistors, {label.split(',')[0]}")
        axes[0].plot(codes, [value * 1e3 for value in model], "-", color=colour, linewidth=0.8,
                     label=f"model, {label.split(',')[0]}")
        axes[1].plot(codes, [(ours - theirs) / full_scale * 100 for ours, theirs in zip(model, circuit)],
                     color=colour, linewidth=0.9, label=label.split(",")[0])
    axes[0].set_xlabel("code")
    axes[0].set_ylabel("stack current (mA)")
    axes[0].legend(fontsize=6)
    axes[1].set_xlabel("code")
    axes[1].set_ylabel("model - transistors (% of FS)")
    for bound in (-2, 2):
        axes[1].axhline(bound, color="grey", linestyle="--", linewidth=0.7)
    axes[1].set_ylim(-2.5, 2.5)
    axes[1].legend(fontsize=6)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, path)
    pyplot.close(figure)


# FIGURES

def figures(args):
    # Imported here so that the data readers and their tests run without matplotlib.
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    os.makedirs(args.out, exist_ok=True)
    captions = []

    if args.linearity:
        run = Run(args.linearity)
        point = point_folder(run, "linearity", args.corner)
        currents = read_transfer(point)
        plot_transfer(pyplot, currents, os.path.join(args.out, "transfer.png"))
        captions.append(("transfer", "Stack current against code in both ranges",
                         run_words(run, "linearity", args.corner)))
        errors = transfer_errors(currents)
        plot_errors(pyplot, errors, f"nominal devices, {args.corner}", os.path.join(args.out, "linearity_nominal.png"))
        figures_words = ", ".join(f"|DNL| {largest(dnl):.3f} and |INL| {largest(inl):.3f} LSB in the {label.split(',')[0]}"
                                  for (dnl, inl), (_, label) in zip(errors.values(), RANGES))
        captions.append(("linearity_nominal", f"DNL and INL on nominal devices ({figures_words})",
                         run_words(run, "linearity", args.corner)))

    if args.mismatch:
        run = Run(args.mismatch)
        for by, name in (("dnl", "linearity_worst_sample"), ("inl", "linearity_worst_inl_sample")):
            corner, sample, errors = worst_sample(run, by=by)
            count = len(run.samples("linearity", corner))
            plot_errors(pyplot, errors, f"largest |{by.upper()}|, {corner} sample {sample}",
                        os.path.join(args.out, f"{name}.png"))
            figures_words = ", ".join(f"|DNL| {largest(dnl):.3f} and |INL| {largest(inl):.3f} LSB in the {label.split(',')[0]}"
                                      for (dnl, inl), (_, label) in zip(errors.values(), RANGES))
            captions.append((name, f"DNL and INL of the mismatch sample with the largest |{by.upper()}| over every "
                             f"corner run ({figures_words})",
                             run_words(run, "linearity", corner, f"sample {sample} of {count}")))

    if args.settling:
        run = Run(args.settling)
        time, current, edges = read_settling(point_folder(run, "settling", args.corner))
        plot_settling(pyplot, time, current, edges, os.path.join(args.out, "settling.png"))
        captions.append(("settling", "Full-scale code step in the high range, and the error after each edge "
                         "against the 1 LSB band (dashed) and the 5 us limit (dotted)",
                         run_words(run, "settling", args.corner)))

    if args.ripple:
        run = Run(args.ripple)
        ripple = read_ripple(point_folder(run, "ripple", args.corner))
        plot_ripple(pyplot, ripple, os.path.join(args.out, "ripple.png"))
        captions.append(("ripple", "VDDA ripple rejection at VG1 at full scale, the 1 to 100 MHz band shaded "
                         "and the 30 dB limit dashed", run_words(run, "ripple", args.corner)))

    if args.model:
        run = Run(args.model)
        currents = read_model(point_folder(run, "model", args.corner))
        plot_model(pyplot, currents, os.path.join(args.out, "model.png"))
        worst = model_measure.agreement({bit: pair[0] for bit, pair in currents.items()},
                                        {bit: pair[1] for bit, pair in currents.items()})
        captions.append(("model", "Real-number model against the transistors' staircase at every code, "
                         f"worst {worst[0]:.2f} % of full scale, against the 2 % limit (dashed)",
                         f"model, {args.corner}, nominal devices, {run.commit_words()}, "
                         "model against schematic with unit_array extracted"))

    if not captions:
        raise DatasheetError("no run given, so no figure")
    return captions


def caption_lines(captions, relative):
    lines = ["Plotted by `scripts/datasheet/datasheet_plots.py` (`make datasheet`), each from the run in its caption.", ""]
    for number, (name, words, source) in enumerate(captions, 1):
        lines += [f"![Figure {number}]({relative}/{name}.png)", "", f"*Figure {number}. {words}. Run: {source}.*", ""]
    made = {name for name, _, _ in captions}
    for name, words in NOT_GIVEN.items():
        if name not in made:
            lines += [f"{words}", ""]
    return lines[:-1]


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("--linearity", help="stamped run folder with the nominal linearity staircase")
    parser.add_argument("--mismatch", help="stamped run folder with linearity mismatch samples")
    parser.add_argument("--settling", help="stamped run folder with the settling testbench")
    parser.add_argument("--ripple", help="stamped run folder with the ripple testbench")
    parser.add_argument("--model", help="stamped run folder with the model testbench")
    parser.add_argument("--corner", default="tt", help="corner of the nominal figures")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--datasheet", help="datasheet whose figures section is rewritten")
    args = parser.parse_args(argv[1:])
    try:
        captions = figures(args)
        if args.datasheet:
            relative = os.path.relpath(args.out, os.path.dirname(os.path.abspath(args.datasheet)))
            fill_section(args.datasheet, "figures", caption_lines(captions, relative))
    except DatasheetError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for name, _, source in captions:
        print(f"{name}.png: {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
