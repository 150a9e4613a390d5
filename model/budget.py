# Link budget and statistical eye
import argparse
import pathlib
import sys

import numpy as np

from model.link import SAMPLES_PER_UI, Link, worst_case_eye

CONTOURS = (1e-3, 1e-6, 1e-9, 1e-12)
ROWS = (
    ("made_by", "parameters from", "{}", 1),
    ("ctle_code", "CTLE code", "{}", 1),
    ("channel_s21_db_1ghz", "channel loss at 1 GHz, 50 ohm, pads", "{:.2f} dB", 1),
    ("channel_fext_db_1ghz", "far-end crosstalk at 1 GHz, one neighbour", "{:.1f} dB", 1),
    ("channel_next_db_1ghz", "near-end crosstalk at 1 GHz, one neighbour", "{:.1f} dB", 1),
    ("driver_swing_v", "driver open-circuit swing", "{:.3f} V", 1),
    ("signal_current_dc_a", "signal current into the receiver at DC", "+-{:.3f} mA", 1e3),
    ("source_to_pad_loss_db_1ghz", "driver short-circuit to receiver current, 1 GHz over DC", "{:.1f} dB", 1),
    ("transimpedance_dc_ohm", "transimpedance at DC", "{:.0f} ohm", 1),
    ("transimpedance_1ghz_ohm", "transimpedance at 1 GHz", "{:.0f} ohm", 1),
    ("receiver_boost_db_1ghz", "receiver gain at 1 GHz over DC", "{:.1f} dB", 1),
    ("pulse_peak_v", "pulse peak at the slicer input", "{:.1f} mV", 1e3),
    ("isi_sum_v", "intersymbol interference, sum of cursors", "{:.1f} mV", 1e3),
    ("crosstalk_sum_v", "crosstalk, sum of both neighbours' cursors", "{:.1f} mV", 1e3),
    ("worst_case_height_v", "worst-case eye height, peak distortion, no noise", "{:.1f} mV", 1e3),
    ("noise_rms_v", "noise at the slicer input", "{:.2f} mV rms", 1e3),
    ("noise_input_rms_a", "noise referred to the pad at DC transimpedance", "{:.2f} uA rms", 1e6),
    ("jitter_rms_s", "clock jitter", "{:.1f} ps rms", 1e12),
    ("receiver_offset_v", "chain offset at the slicer input (not trimmed)", "{:.1f} mV", 1e3),
    ("quiet_height_v", "eye height, neighbours quiet", "{:.1f} mV", 1e3),
    ("quiet_width_ui", "eye width, neighbours quiet", "{:.3f} UI", 1),
    ("toggling_height_v", "eye height, neighbours toggling", "{:.1f} mV", 1e3),
    ("toggling_width_ui", "eye width, neighbours toggling", "{:.3f} UI", 1),
    ("xtalk_penalty_pct", "crosstalk penalty on eye height", "{:.1f} %", 1),
    ("margin_v", "half eye height less the chain offset", "{:.1f} mV", 1e3),
)


def print_budget(figures):
    print(f"link budget at {figures['corner']}, BER {figures['ber']:.0e}, from the model")
    for key, label, style, scale in ROWS:
        value = figures[key]
        text = style.format(value * scale if isinstance(value, float) else value)
        print(f"  {label:<52} {text}")


def plot(path, link, code):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (eye_axes, tub_axes) = plt.subplots(1, 2, figsize=(10, 4), dpi=100)
    centre = link.eye_centre(code)
    for ber, shade in zip(CONTOURS, ("0.85", "0.65", "0.45", "0.25")):
        eye = link.statistical_eye(code, toggling=True, ber=ber)
        offset = (eye["time_s"] - centre) / link.ui
        eye_axes.fill_between(offset, eye["lower_v"] * 1e3, eye["upper_v"] * 1e3,
                              where=eye["upper_v"] * eye["polarity"] > 0, color=shade, lw=0,
                              label=f"toggling, {ber:.0e}")
    quiet = link.statistical_eye(code, toggling=False)
    offset = (quiet["time_s"] - centre) / link.ui
    opened = quiet["upper_v"] * quiet["polarity"] > 0
    for edge in ("upper_v", "lower_v"):
        eye_axes.plot(offset[opened], quiet[edge][opened] * 1e3, "C0", lw=1)
    eye_axes.plot([], [], "C0", lw=1, label="quiet, 1e-12")
    # the worst bit pattern's eye, noiseless, at the pulse's best phase
    _, victim, _, _ = link.pulse(code)
    worst, _ = worst_case_eye(victim, SAMPLES_PER_UI)
    for level in (worst / 2, -worst / 2):
        eye_axes.axhline(level * 1e3, color="C1", ls="--", lw=1)
    eye_axes.plot([], [], "C1", ls="--", lw=1, label=f"worst pattern, {worst * 1e3:.0f} mV")
    eye_axes.set_xlim(-1, 1)
    eye_axes.set_xlabel("time from the eye centre (UI)")
    eye_axes.set_ylabel("slicer input, differential (mV)")
    eye_axes.set_title(f"inner eye contours, CTLE code {code}", fontsize=10)
    eye_axes.legend(fontsize=7, loc="lower left")
    eye_axes.grid(alpha=0.3)

    for toggling, colour, label in ((True, "C3", "toggling"), (False, "C0", "quiet")):
        eye = link.statistical_eye(code, toggling=toggling)
        offset = (eye["time_s"] - centre) / link.ui
        tub_axes.semilogy(offset, np.maximum(eye["bathtub"], 1e-15), colour, lw=1, label=label)
    tub_axes.axhline(1e-12, color="0.5", ls="--", lw=0.8)
    tub_axes.set_xlim(-1, 1)
    tub_axes.set_ylim(1e-14, 1)
    tub_axes.set_xlabel("sampling time from the eye centre (UI)")
    tub_axes.set_ylabel("error probability at the mid threshold")
    tub_axes.set_title("bathtub, 5 ps rms jitter and front-end noise", fontsize=10)
    tub_axes.legend(fontsize=7)
    tub_axes.grid(alpha=0.3)

    figure.suptitle(f"Statistical eye from the link model ({link.parameters.corner}): "
                    f"{link.parameters.made_by[:90]}", fontsize=8)
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the link budget and draw the statistical eye.")
    parser.add_argument("parameters", help="block parameters JSON of one corner")
    parser.add_argument("--code", type=int, default=7, help="CTLE code")
    parser.add_argument("--ber", type=float, default=1e-12)
    parser.add_argument("--plot", help="PNG of the statistical eye and bathtub")
    args = parser.parse_args(argv)

    print(f"reading {args.parameters}")
    try:
        link = Link.from_parameters(args.parameters)
    except (OSError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print("computing pulses and eyes")
    figures = link.budget(args.code, args.ber)
    print_budget(figures)
    open_end = link.without_back_termination().xtalk_penalty_pct(args.code, args.ber)
    print(f"  {'crosstalk penalty, back-termination removed':<52} {open_end:.1f} %")
    if args.plot:
        plot(args.plot, link, args.code)
        print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
