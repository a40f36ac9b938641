# Hayslew datasheet curves

import argparse
import glob
import math
import os
import sys

CORE = "extracted OTA and CMFB, schematic bias, gain network, hold and decoder"
MODEL = "Verilog-A model hayslew_model"


class TableError(Exception):
    pass


def read_table(path, columns, text_columns=0, ascending=True, min_rows=2):
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.replace(",", " ").split() for line in handle if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty")
    if lines[0] != list(columns):
        raise TableError(f"{path}: header {' '.join(lines[0])}, expected {' '.join(columns)}")

    # parse each row, text columns first
    table = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        for index, (name, field) in enumerate(zip(columns, fields)):
            if index < text_columns:
                table[name].append(field)
                continue
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} is {field}")
            table[name].append(value)

    rows = len(lines) - 1
    if rows < min_rows:
        raise TableError(f"{path}: {rows} rows, expected at least {min_rows}")
    if ascending:
        scale = table[columns[0]]
        for before, after in zip(scale, scale[1:]):
            if after <= before:
                raise TableError(f"{path}: {columns[0]} does not ascend at {after:g}")
    return table


def find_table(root, bench, corner, name):
    paths = sorted(glob.glob(os.path.join(root, "*", "spec", bench, corner, name)))
    if len(paths) != 1:
        raise TableError(f"{root}: {len(paths)} copies of {bench}/{corner}/{name}, expected 1")
    return paths[0]


def log_interpolate(frequency, values, target):
    for index in range(len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        if low <= target <= high:
            share = math.log(target / low) / math.log(high / low)
            return values[index] + share * (values[index + 1] - values[index])
    raise TableError(f"{target:g} Hz lies outside the sweep")


def bandwidth(frequency, gain_db, reference=100e3):
    """-3 dB edge below the gain at the reference frequency, as bench/closed_loop.sp reads it."""
    edge = log_interpolate(frequency, gain_db, reference) - 3
    for index in range(len(frequency) - 1):
        if frequency[index + 1] <= reference:
            continue
        before, after = gain_db[index], gain_db[index + 1]
        if before >= edge > after:
            share = (before - edge) / (before - after)
            low, high = frequency[index], frequency[index + 1]
            return low * (high / low) ** share
    raise TableError("the gain never falls 3 dB below its low-frequency value")


def tone_amplitude(time, values, frequency):
    """Peak amplitude of one tone from uniform samples over whole periods."""
    omega = 2 * math.pi * frequency
    real = sum(value * math.cos(omega * moment) for moment, value in zip(time, values))
    imaginary = sum(value * math.sin(omega * moment) for moment, value in zip(time, values))
    return 2 * math.hypot(real, imaginary) / len(values)


def window(time, values, start, length):
    picked = [(moment, value) for moment, value in zip(time, values)
              if start - 1e-15 <= moment < start + length - 1e-15]
    if len(picked) < 16:
        raise TableError(f"{len(picked)} samples from {start:g} s over {length:g} s")
    steps = [after[0] - before[0] for before, after in zip(picked, picked[1:])]
    if max(steps) - min(steps) > 1e-3 * min(steps):
        raise TableError("samples are not evenly spaced")
    if abs(len(picked) * steps[0] - length) > 1e-3 * length:
        raise TableError(f"samples cover {len(picked) * steps[0]:g} s, not {length:g} s")
    return [moment for moment, _ in picked], [value for _, value in picked]


def two_tone(time, values, low, high):
    """Both tones and the worse third-order product, over the smaller tone."""
    tone_low = tone_amplitude(time, values, low)
    tone_high = tone_amplitude(time, values, high)
    product_low = tone_amplitude(time, values, 2 * low - high)
    product_high = tone_amplitude(time, values, 2 * high - low)
    worst = max(product_low, product_high)
    return {
        "tone_low_v": tone_low,
        "tone_high_v": tone_high,
        "im3_low_v": product_low,
        "im3_high_v": product_high,
        "im3_dbc": 20 * math.log10(worst / min(tone_low, tone_high)),
    }


def write_two_tone(args):
    table = read_table(args.wave, ("time", "vod"), min_rows=100)
    time, values = window(table["time"], table["vod"], args.start, args.length)
    figures = two_tone(time, values, args.low, args.high)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # refuse a test at the wrong level, whose IM3 would mean nothing
    for name in ("tone_low_v", "tone_high_v"):
        if abs(figures[name] / args.tone - 1) > 0.1:
            raise TableError(f"{name} is {figures[name]:.4g} V, not within 10 % of {args.tone:g} V")

    # write the spectrum at each bin of the window up to 5 MHz
    with open(os.path.join(args.records, "two_tone_spectrum.csv"), "w") as handle:
        handle.write("frequency_hz,amplitude_dbv\n")
        bins = int(5e6 * args.length + 0.5)
        for index in range(1, bins + 1):
            frequency = index / args.length
            amplitude = tone_amplitude(time, values, frequency)
            handle.write(f"{frequency:.6g},{20 * math.log10(max(amplitude, 1e-12)):.3f}\n")
    with open(os.path.join(args.records, "two_tone.csv"), "w") as handle:
        handle.write(",".join(figures) + "\n")
        handle.write(",".join(f"{value:.6g}" for value in figures.values()) + "\n")


def check_gain(code, gain_db, nominal={"00": 0.0, "01": 6.0, "10": 12.0}):
    """A curve more than 0.5 dB off its code's step at 100 kHz belongs to another code."""
    if abs(gain_db - nominal[code]) > 0.5:
        raise TableError(f"code {code} has {gain_db:.3f} dB at 100 kHz, not {nominal[code]:g} dB")


def stamp(axes, source, run, top=False):
    axes.text(0.99, 0.99 if top else 0.01, f"{source}\n{run}", transform=axes.transAxes,
              ha="right", va="top" if top else "bottom", fontsize=6, color="0.3",
              bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1})


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "doc/curves.py",
                                           "Description": "generated by doc/curves.py"})
    size = os.path.getsize(path)
    print(f"curves.py: wrote {path}, {size // 1024} kB")


def plot_curves(args, pyplot):
    run = f"run {args.date}, commit {args.commit}"
    codes = (("00", "0 dB"), ("01", "6 dB"), ("10", "12 dB"))

    # plot the gain against frequency, each code at each corner
    figure, axes = pyplot.subplots(figsize=(5.6, 3.6))
    styles = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}
    for corner, style in styles.items():
        table = read_table(find_table(args.runs, "curve_gain", corner, "gain_frequency.txt"),
                           ("frequency", "gain_00", "gain_01", "gain_10"))
        for (code, label), color in zip(codes, ("C0", "C1", "C2")):
            gain = table[f"gain_{code}"]
            low = log_interpolate(table["frequency"], gain, 100e3)
            check_gain(code, low)
            edge = bandwidth(table["frequency"], gain)
            print(f"curves.py: gain {label} at {corner}: {low:.3f} dB at 100 kHz, "
                  f"-3 dB at {edge / 1e6:.3f} MHz")
            axes.semilogx(table["frequency"], gain, style, color=color, linewidth=1,
                          label=f"{label}, {corner}")
    axes.set_ylim(-45, 32)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain at the pins (dB)")
    axes.set_title("Gain against frequency at each gain code", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=3, loc="upper center")
    stamp(axes, CORE, run)
    save(figure, os.path.join(args.out, "gain_frequency.png"))
    pyplot.close(figure)

    # plot the input-referred noise at 12 dB
    figure, axes = pyplot.subplots(figsize=(5.6, 3.6))
    for corner, color in (("tt", "C0"), ("ss_hot", "C3")):
        table = read_table(find_table(args.runs, "curve_noise", corner, "noise_frequency.txt"),
                           ("frequency", "input_nv", "output_nv"))
        spot = log_interpolate(table["frequency"], table["input_nv"], 1e6)
        print(f"curves.py: input noise at 1 MHz, {corner}: {spot:.3f} nV/rtHz")
        axes.loglog(table["frequency"], table["input_nv"], color=color, linewidth=1,
                    label=f"{corner}, {spot:.2f} nV/rtHz at 1 MHz")
    axes.axhline(12, color="0.5", linewidth=0.8, linestyle="--", label="limit at 1 MHz, 12 nV/rtHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Input-referred noise at 12 dB, source excluded", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_ylim(3, 300)
    axes.legend(fontsize=7, loc="upper right")
    stamp(axes, CORE, run)
    save(figure, os.path.join(args.out, "noise_frequency.png"))
    pyplot.close(figure)

    # plot the 0.8 V step at 0 dB at each corner
    figure, axes = pyplot.subplots(figsize=(5.6, 3.6))
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        table = read_table(find_table(args.runs, "curve_step", corner, "step.txt"), ("time", "vod"))
        time_ns = [(value - 1e-6) * 1e9 for value in table["time"]]
        axes.plot(time_ns, table["vod"], linewidth=1, label=corner)
    axes.set_xlim(-20, 120)
    axes.set_xlabel("time from the rising input edge (ns)")
    axes.set_ylabel("outp - outn (V)")
    axes.set_title("0.8 V differential output step at 0 dB, rising edge", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    stamp(axes, CORE, run)
    save(figure, os.path.join(args.out, "step_corners.png"))
    pyplot.close(figure)

    # plot HD3 against the output level
    table = read_table(find_table(args.runs, "curve_hd3", "tt", "hd3_level.txt"),
                       ("level_vppd", "vout_ppd", "hd3_dbc"), min_rows=4)
    figure, axes = pyplot.subplots(figsize=(5.6, 3.6))
    axes.plot(table["vout_ppd"], table["hd3_dbc"], "o-", linewidth=1, markersize=3, label="tt")
    axes.axhline(-45, color="0.5", linewidth=0.8, linestyle="--", label="limit at 0.8 Vppd, -45 dBc")
    for level, value in zip(table["vout_ppd"], table["hd3_dbc"]):
        print(f"curves.py: HD3 at {level:.3f} Vppd, tt: {value:.2f} dBc")
    axes.set_xlabel("differential output (Vppd)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("HD3 against output level, 1 MHz at 12 dB", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    stamp(axes, CORE, run)
    save(figure, os.path.join(args.out, "hd3_level.png"))
    pyplot.close(figure)


def plot_records(args, pyplot):
    run = f"run {args.date}, commit {args.commit}"
    table = read_table(os.path.join(args.records, "slew_load.csv"),
                       ("source", "corner", "load_pf", "sr_vus", "sr_1090_vus"),
                       text_columns=2, ascending=False, min_rows=3)
    rows = list(zip(table["source"], table["corner"], table["load_pf"],
                    table["sr_vus"], table["sr_1090_vus"]))
    for source in set(table["source"]) - {"model", "transistors"}:
        raise TableError(f"slew_load.csv: unknown source {source}")
    corners = sorted({corner for source, corner, *_ in rows if source == "model"})
    if not corners:
        raise TableError("slew_load.csv: no model rows")

    # draw the model as lines and the transistors as points
    figure, axes = pyplot.subplots(figsize=(5.6, 3.8))
    for index, corner in enumerate(corners):
        points = sorted((load, peak, rate) for source, name, load, peak, rate in rows
                        if source == "model" and name == corner)
        color = f"C{index}"
        axes.plot([p[0] for p in points], [p[1] for p in points], "-", color=color, linewidth=1,
                  label=f"model, {corner}")
        axes.plot([p[0] for p in points], [p[2] for p in points], ":", color=color, linewidth=1)
    core = sorted((load, peak, rate, corner) for source, corner, load, peak, rate in rows
                  if source == "transistors")
    axes.plot([p[0] for p in core], [p[1] for p in core], "ko", markersize=4,
              label="transistors, peak")
    axes.plot([p[0] for p in core], [p[2] for p in core], "ks", markersize=4, fillstyle="none",
              label="transistors, 10-90 %")
    axes.axhline(25, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_ylim(0, 130)
    axes.set_xscale("log")
    axes.set_xlabel("load capacitance a side (pF)")
    axes.set_ylabel("slew rate, lesser edge (V/us)")
    axes.set_title("Slew rate of a 0.8 V step at 0 dB against load\n"
                   "solid: peak dV/dt, dotted: 10-90 % rate", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=5.5, ncol=3, loc="upper right")
    corner_list = ", ".join(sorted({p[3] for p in core}))
    stamp(axes, f"lines: {MODEL}\npoints: {CORE}\n(transistors at {corner_list})", run)
    save(figure, os.path.join(args.out, "slew_load.png"))
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the datasheet curves into PNG files.")
    parser.add_argument("what", choices=("curves", "records", "two-tone"))
    parser.add_argument("--runs", default="build/curves", help="signoff sim output folders")
    parser.add_argument("--records", default="build/records", help="model record tables")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--date")
    parser.add_argument("--commit")
    parser.add_argument("--wave", help="two-tone waveform, time and vod")
    parser.add_argument("--low", type=float, default=0.9e6)
    parser.add_argument("--high", type=float, default=1.1e6)
    parser.add_argument("--tone", type=float, default=0.2, help="expected peak of each tone, V")
    parser.add_argument("--start", type=float, default=5e-6)
    parser.add_argument("--length", type=float, default=20e-6)
    args = parser.parse_args()

    try:
        if args.what == "two-tone":
            write_two_tone(args)
            return 0
        if not args.date or not args.commit:
            raise TableError("a plot needs --date and --commit for its label")

        # plot without a display
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot

        if args.what == "curves":
            plot_curves(args, pyplot)
        else:
            plot_records(args, pyplot)
    except TableError as error:
        print(f"curves.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
