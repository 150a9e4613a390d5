# Coupled substrate channel
import argparse
import pathlib
import subprocess
import sys
import tempfile
from dataclasses import dataclass

import numpy as np
import skrf
from scipy.optimize import nnls

SPEED_OF_LIGHT = 299_792_458.0
PORT_IMPEDANCE = 50.0
REFERENCE_FREQUENCY = 1e9
LINE_NAMES = ("left", "victim", "right")

# Fit band and branch corners of the ladder
FIT_START, FIT_STOP = 10e6, 5e9
SKIN_CORNERS = (15e6, 80e6, 400e6, 2e9, 10e9)
DIELECTRIC_CORNERS = (20e6, 300e6, 5e9)
SEGMENTS = 20


@dataclass(frozen=True)
class Line:
    """Electrical description of one substrate trace and its coupling to each neighbour."""
    length: float = 25e-3               # m
    impedance: float = 50.0             # ohm, lossless limit
    permittivity: float = 3.0           # effective, at 1 GHz
    dc_resistance: float = 200.0        # ohm/m
    skin_resistance: float = 1316.1     # ohm/m at 1 GHz, sets 3.0 dB at 1 GHz with pads
    loss_tangent: float = 0.01          # effective, at 1 GHz
    inductive_coupling: float = 0.3585  # kL = Lm / L, with kC sets -26 dB far-end at 1 GHz
    capacitive_coupling: float = 0.0724  # kC = Cm / C, with kL sets -21 dB near-end at 1 GHz
    pad_capacitance: float = 150e-15    # pad and ESD at each end


def inductance(line):
    """External inductance per metre."""
    return line.impedance * np.sqrt(line.permittivity) / SPEED_OF_LIGHT


def capacitance(line):
    """Capacitance per metre at the reference frequency."""
    return np.sqrt(line.permittivity) / (line.impedance * SPEED_OF_LIGHT)


def delay(line):
    return line.length * np.sqrt(line.permittivity) / SPEED_OF_LIGHT


def conductor_impedance(line, frequency):
    """Internal impedance per metre: Rdc plus a skin term with equal resistance and reactance."""
    return line.dc_resistance + line.skin_resistance * (1 + 1j) * np.sqrt(frequency / REFERENCE_FREQUENCY)


def permittivity_ratio(loss_tangent, frequency):
    """Djordjevic-Sarkar permittivity from 1 kHz to 1 THz, normalised to a real part of 1 at 1 GHz."""
    def shape(f):
        return np.log((1e12 + 1j * f) / (1e3 + 1j * f)) / np.log(1e12 / 1e3)
    reference = shape(REFERENCE_FREQUENCY)
    spread = -loss_tangent / reference.imag
    return 1 + spread * (shape(frequency) - reference.real)


def series_impedance(line, frequency):
    """Self series impedance per metre."""
    omega = 2 * np.pi * np.asarray(frequency)
    return 1j * omega * inductance(line) + conductor_impedance(line, frequency)


def shunt_admittance(line, frequency):
    """Self shunt admittance per metre (Maxwell diagonal: ground plus both neighbours)."""
    omega = 2 * np.pi * np.asarray(frequency)
    return 1j * omega * capacitance(line) * permittivity_ratio(line.loss_tangent, frequency)


def characteristic_impedance(line, frequency):
    """Impedance of the line alone (neighbours held quiet)."""
    return np.sqrt(series_impedance(line, frequency) / shunt_admittance(line, frequency))


def mutual_inductance(line):
    return line.inductive_coupling * inductance(line)


def mutual_capacitance(line):
    return line.capacitive_coupling * capacitance(line)


def coupled_sparameters(frequency, series, shunt, mutual_l, mutual_c, length, lines, pad):
    """S-matrix of `lines` equal coupled lines, ports a (near) then b (far), pads at all ends.

    Self impedances are equal and only adjacent lines couple, so Z and Y per metre are
    polynomials in the adjacency matrix and its eigenvectors decouple the modes.
    """
    omega = 2 * np.pi * frequency
    adjacency = np.eye(lines, k=1) + np.eye(lines, k=-1)
    eigenvalues, modes = np.linalg.eigh(adjacency)

    # modal lines
    z = series[:, None] + 1j * omega[:, None] * mutual_l * eigenvalues[None, :]
    y = shunt[:, None] - 1j * omega[:, None] * mutual_c * eigenvalues[None, :]
    electrical_length = np.sqrt(z * y) * length
    characteristic = np.sqrt(z / y)
    own = 1 / (characteristic * np.tanh(electrical_length))
    transfer = -1 / (characteristic * np.sinh(electrical_length))

    # admittance matrix of the ports
    own_block = np.einsum("ik,fk,jk->fij", modes, own, modes)
    transfer_block = np.einsum("ik,fk,jk->fij", modes, transfer, modes)
    admittance = np.block([[own_block, transfer_block], [transfer_block, own_block]])
    admittance = admittance + 1j * omega[:, None, None] * pad * np.eye(2 * lines)
    return skrf.network.y2s(admittance, z0=PORT_IMPEDANCE)


def port_names(lines):
    names = LINE_NAMES if lines == 3 else ("",)
    return [f"{end}_{name}".rstrip("_") for end in "ab" for name in names]


def target_network(line, frequency, lines=3):
    """Target coupled line with pads as an skrf Network, ports in subcircuit order."""
    f = frequency.f
    s = coupled_sparameters(f, series_impedance(line, f), shunt_admittance(line, f),
                            mutual_inductance(line), mutual_capacitance(line),
                            line.length, lines, line.pad_capacitance)
    network = skrf.Network(frequency=frequency, s=s, z0=PORT_IMPEDANCE, name=f"target{lines}")
    network.port_names = port_names(lines)
    return network


def target_line(line, frequency):
    """The line alone with its pads, built from its RLGC in scikit-rf."""
    omega = 2 * np.pi * frequency.f
    z = series_impedance(line, frequency.f)
    y = shunt_admittance(line, frequency.f)
    media = skrf.media.DistributedCircuit(frequency, z0_port=PORT_IMPEDANCE,
                                          R=z.real, L=z.imag / omega, G=y.real, C=y.imag / omega)
    pad = media.shunt_capacitor(line.pad_capacitance)
    return pad ** media.line(line.length, unit="m") ** pad


@dataclass(frozen=True)
class Ladder:
    """Per-metre values of the lumped ladder."""
    resistance: float                 # ohm/m
    inductance: float                 # H/m, coupled main inductor
    skin_resistance: np.ndarray       # ohm/m, each in parallel with its skin inductance
    skin_inductance: np.ndarray       # H/m
    capacitance: float                # F/m, self (Maxwell diagonal)
    dielectric_capacitance: np.ndarray  # F/m, each in series with its dielectric resistance
    dielectric_resistance: np.ndarray   # ohm*m
    mutual_inductance: float          # H/m
    mutual_capacitance: float         # F/m


def fit_ladder(line):
    """Least-squares fit of skin and dielectric branches to the line over the fit band."""
    f = np.geomspace(FIT_START, FIT_STOP, 200)
    omega = 2 * np.pi * f

    # series: R0 + jw*Lint + sum Rk * jw/wk / (1 + jw/wk)
    corners = np.array(SKIN_CORNERS)
    skin = [1j * f / corner / (1 + 1j * f / corner) for corner in corners]
    series = _fit_positive(np.column_stack([np.ones_like(f), 1j * omega] + skin),
                           conductor_impedance(line, f))
    used = series[2:] > 0
    skin_resistance = series[2:][used]
    skin_inductance = skin_resistance / (2 * np.pi * corners[used])

    # shunt: jw*Cinf + sum jw*Ck / (1 + jw*tau_k)
    taus = 1 / (2 * np.pi * np.array(DIELECTRIC_CORNERS))
    dielectric = [1j * omega / (1 + 1j * omega * tau) for tau in taus]
    shunt = _fit_positive(np.column_stack([1j * omega] + dielectric), shunt_admittance(line, f))
    used = shunt[1:] > 0
    dielectric_capacitance = shunt[1:][used]

    return Ladder(resistance=series[0], inductance=inductance(line) + series[1],
                  skin_resistance=skin_resistance, skin_inductance=skin_inductance,
                  capacitance=shunt[0], dielectric_capacitance=dielectric_capacitance,
                  dielectric_resistance=taus[used] / dielectric_capacitance,
                  mutual_inductance=mutual_inductance(line),
                  mutual_capacitance=mutual_capacitance(line))


def _fit_positive(columns, target):
    """Non-negative least squares on real and imaginary parts, each relative to the target."""
    rows = np.concatenate([columns.real / np.abs(target.real)[:, None],
                           columns.imag / np.abs(target.imag)[:, None]])
    goal = np.concatenate([np.sign(target.real), np.sign(target.imag)])
    scale = np.abs(rows).max(axis=0)
    solution, _ = nnls(rows / scale, goal)
    return solution / scale


def ladder_series(ladder, frequency):
    omega = 2 * np.pi * np.asarray(frequency)[:, None]
    skin = ladder.skin_resistance * 1j * omega * ladder.skin_inductance / (
        ladder.skin_resistance + 1j * omega * ladder.skin_inductance)
    return ladder.resistance + 1j * omega[:, 0] * ladder.inductance + skin.sum(axis=1)


def ladder_shunt(ladder, frequency):
    omega = 2 * np.pi * np.asarray(frequency)[:, None]
    branch = 1j * omega * ladder.dielectric_capacitance / (
        1 + 1j * omega * ladder.dielectric_resistance * ladder.dielectric_capacitance)
    return 1j * omega[:, 0] * ladder.capacitance + branch.sum(axis=1)


def _node(line_name, index, segments):
    """Ladder node `index` of a line; the two ends are the subcircuit ports."""
    if index == 0:
        return f"a_{line_name}".rstrip("_")
    if index == segments:
        return f"b_{line_name}".rstrip("_")
    return f"{line_name}_n{index}".lstrip("_")


def _line_elements(name, ladder, segments, step, neighbours):
    """Series segments and shunt nodes of one line of the pi ladder."""
    tag = f"_{name}" if name else ""
    elements = []
    for index in range(1, segments + 1):
        start, end = _node(name, index - 1, segments), _node(name, index, segments)
        inner = f"{name}_s{index}".lstrip("_")
        elements.append(f"r{tag}_{index} {start} {inner}_0 {ladder.resistance * step:.6g}")
        for k, (r, l) in enumerate(zip(ladder.skin_resistance, ladder.skin_inductance), 1):
            elements.append(f"rk{k}{tag}_{index} {inner}_{k - 1} {inner}_{k} {r * step:.6g}")
            elements.append(f"lk{k}{tag}_{index} {inner}_{k - 1} {inner}_{k} {l * step:.6g}")
        last = len(ladder.skin_resistance)
        elements.append(f"l{tag}_{index} {inner}_{last} {end} {ladder.inductance * step:.6g}")

    # ground and dielectric loss; the ends hold half a segment
    ground = ladder.capacitance - neighbours * ladder.mutual_capacitance
    for index in range(segments + 1):
        node = _node(name, index, segments)
        share = step / 2 if index in (0, segments) else step
        elements.append(f"c{tag}_{index} {node} vss {ground * share:.6g}")
        for k, (c, r) in enumerate(zip(ladder.dielectric_capacitance, ladder.dielectric_resistance), 1):
            branch = f"{name}_d{index}_{k}".lstrip("_")
            elements.append(f"rd{k}{tag}_{index} {node} {branch} {r / share:.6g}")
            elements.append(f"cd{k}{tag}_{index} {branch} vss {c * share:.6g}")
    return elements


def _coupling_elements(ladder, segments, step):
    """Mutual inductance and capacitance between the victim and each neighbour."""
    elements = []
    coefficient = ladder.mutual_inductance / ladder.inductance
    for neighbour in ("left", "right"):
        for index in range(1, segments + 1):
            elements.append(f"k_{neighbour}_{index} l_{neighbour}_{index} l_victim_{index} {coefficient:.6g}")
        for index in range(segments + 1):
            share = step / 2 if index in (0, segments) else step
            elements.append(f"cm_{neighbour}_{index} {_node(neighbour, index, segments)} "
                            f"{_node('victim', index, segments)} {ladder.mutual_capacitance * share:.6g}")
    return elements


def _pad_elements(names, capacitance):
    return [f"cpad_{port} {port} vss {capacitance:.6g}" for port in names]


def write_netlist(path, line, ladder, segments=SEGMENTS, io_esd=50e-15):
    """Write channel3 and channel1 subcircuits; the pads hold the line's pad capacitance less io_esd's."""
    step = line.length / segments
    pad = line.pad_capacitance - io_esd
    if pad < 0:
        raise ValueError(f"io_esd capacitance {io_esd:g} F exceeds the pad total {line.pad_capacitance:g} F")
    header = [
        "* Coupled substrate channel, generated by model/channel.py",
        f"* {line.length * 1e3:g} mm, Z0 {line.impedance:g} ohm lossless, eps_eff {line.permittivity:g}, "
        f"delay {delay(line) * 1e12:.0f} ps, {segments} pi segments",
        f"* kL {line.inductive_coupling:g}, kC {line.capacitive_coupling:g}, "
        f"pads {pad * 1e15:g} fF ({line.pad_capacitance * 1e15:g} fF less io_esd {io_esd * 1e15:g} fF)",
    ]

    three = [".subckt channel3 a_left a_victim a_right b_left b_victim b_right vss"]
    for name in LINE_NAMES:
        three += _line_elements(name, ladder, segments, step, 1 if name != "victim" else 2)
    three += _coupling_elements(ladder, segments, step)
    three += _pad_elements(port_names(3), pad)
    three.append(".ends channel3")

    one = [".subckt channel1 a b vss"]
    one += _line_elements("", ladder, segments, step, 0)
    one += _pad_elements(port_names(1), pad)
    one.append(".ends channel1")

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header + [""] + three + [""] + one) + "\n")
    return path


def element_count(path, subcircuit):
    """Count of R, L, C and K elements inside one subcircuit of a netlist."""
    inside, count = False, 0
    for text in pathlib.Path(path).read_text().splitlines():
        words = text.lower().split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "rlck":
            count += 1
    return count


def run_ngspice(folder, name, deck):
    """Run one batch deck in `folder`, single-threaded."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {folder / name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def read_ac(path, names, frequency):
    """Complex vectors `names` from an ngspice wrdata file of an AC sweep over `frequency`."""
    text = pathlib.Path(path).read_text().splitlines()
    if not text:
        raise ValueError(f"{path}: empty")
    header = text[0].split()
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise ValueError(f"{path}: columns {header[:5]}... do not match the requested vectors")
    try:
        data = np.array([[float(word) for word in row.split()] for row in text[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape != (len(frequency), len(header)):
        raise ValueError(f"{path}: {len(text) - 1} rows, expected {len(frequency)} of {len(header)} columns")
    if not np.allclose(data[:, 0], frequency, rtol=1e-6, atol=1e-3):
        raise ValueError(f"{path}: frequencies differ from the requested sweep")
    return {name: data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i, name in enumerate(names)}


def simulate_sparameters(netlist, subcircuit, ports, frequency, folder, port_capacitance=0.0):
    """S-parameters of a subcircuit from one ngspice .ac run, one driven copy per port.

    The sweep is linear; `port_capacitance` adds a shunt capacitor at every port (io_esd stand-in).
    """
    f = frequency.f
    if not np.allclose(np.diff(f), f[1] - f[0]):
        raise ValueError("the ngspice sweep needs a linear frequency grid")
    deck = ["* S-parameters of " + subcircuit, f".include {pathlib.Path(netlist).resolve()}"]
    names = []
    for drive, driven in enumerate(ports):
        nodes = [f"d{drive}_{port}" for port in ports]
        deck.append(f"x{drive} {' '.join(nodes)} 0 {subcircuit}")
        deck.append(f"v{drive} s{drive} 0 dc 0 ac 1")
        for port, node in zip(ports, nodes):
            source = f"s{drive}" if port == driven else "0"
            deck.append(f"r{drive}_{port} {source} {node} {PORT_IMPEDANCE:g}")
            if port_capacitance:
                deck.append(f"c{drive}_{port} {node} 0 {port_capacitance:g}")
            names.append(f"v({node})")
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             f"ac lin {len(f)} {f[0]:.10g} {f[-1]:.10g}",
             f"wrdata ac.txt {' '.join(names)}", ".endc", ".end", ""]
    output = pathlib.Path(folder) / "ac.txt"
    output.unlink(missing_ok=True)
    run_ngspice(folder, "sparameters.sp", "\n".join(deck))
    voltage = read_ac(output, names, f)

    # S = 2 V / Vsource - 1 at the driven port, 2 V / Vsource elsewhere
    count = len(ports)
    s = np.zeros((len(f), count, count), complex)
    for drive in range(count):
        for observe, port in enumerate(ports):
            s[:, observe, drive] = 2 * voltage[f"v(d{drive}_{port})"] - (observe == drive)
    network = skrf.Network(frequency=frequency, s=s, z0=PORT_IMPEDANCE, name=subcircuit)
    network.port_names = list(ports)
    return network


def crosstalk(network, frequency):
    """Victim |S21|, far-end and near-end crosstalk (left neighbour onto victim) in dB."""
    index = int(np.argmin(np.abs(network.f - frequency)))
    s = network.s[index]
    names = network.port_names
    a_left, a_victim, b_victim = names.index("a_left"), names.index("a_victim"), names.index("b_victim")
    return {name: 20 * np.log10(abs(value)) for name, value in
            (("s21_db", s[b_victim, a_victim]), ("fext_db", s[b_victim, a_left]),
             ("next_db", s[a_victim, a_left]))}


def pulse_response(frequency, s21, width, edge, start):
    """Load voltage for a 1 V trapezoid from a matched source, by inverse FFT of S21.

    The pulse is ngspice's PULSE(0 1 start edge edge width-edge), so `width` is its 50 % width.
    The grid must be linear from DC.
    """
    f = np.asarray(frequency)
    step = f[1] - f[0]
    if f[0] != 0 or not np.allclose(np.diff(f), step):
        raise ValueError("pulse_response needs a linear frequency grid from DC")
    centre = start + (width + edge) / 2
    spectrum = width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)
    count = 2 * (len(f) - 1)
    voltage = np.fft.irfft(s21 * spectrum / 2, n=count) * count * step
    return np.arange(count) / (count * step), voltage


def plot_loss(path, ladder_network, target):
    """|S21| with pads, FEXT and NEXT of the ladder against the target, 1 GHz values marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = (("s21_db", ("b_victim", "a_victim"), "|S21| victim", "C0"),
              ("fext_db", ("b_victim", "a_left"), "FEXT", "C1"),
              ("next_db", ("a_victim", "a_left"), "NEXT", "C2"))
    marks = crosstalk(ladder_network, 1e9)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for key, (observe, drive), label, colour in curves:
        for network, style, source in ((ladder_network, "-", "ladder"), (target, "--", "target")):
            names = network.port_names
            trace = network.s_db[:, names.index(observe), names.index(drive)]
            axes.plot(network.f / 1e9, trace, style, color=colour, lw=1.0, label=f"{label} {source}")
        axes.plot([1.0], [marks[key]], "o", color=colour, ms=4)
        axes.annotate(f"{marks[key]:.1f} dB", (1.0, marks[key]), textcoords="offset points",
                      xytext=(8, -12 if key == "fext_db" else 4), fontsize=8, color=colour)
    axes.set_xlim(0, 5)
    axes.set_ylim(-50, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB (50 ohm ports, 150 fF pads)")
    axes.set_title("25 mm coupled substrate channel", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the coupled channel ladder netlist.")
    parser.add_argument("output", help="folder for channel.sp")
    parser.add_argument("--io-esd", type=float, default=50e-15, help="io_esd capacitance in F")
    parser.add_argument("--segments", type=int, default=SEGMENTS)
    parser.add_argument("--plot", help="PNG of loss and crosstalk from an ngspice .ac run")
    args = parser.parse_args(argv)

    line = Line()
    ladder = fit_ladder(line)
    netlist = write_netlist(pathlib.Path(args.output) / "channel.sp", line, ladder, args.segments, args.io_esd)
    print(f"wrote {netlist}: channel3 {element_count(netlist, 'channel3')} elements, "
          f"channel1 {element_count(netlist, 'channel1')}")

    frequency = skrf.Frequency(10e6, 5e9, 500, unit="hz")
    target = target_network(line, frequency)
    figures = crosstalk(target, 1e9)
    print(f"target at 1 GHz: S21 {figures['s21_db']:.2f} dB, FEXT {figures['fext_db']:.2f} dB, "
          f"NEXT {figures['next_db']:.2f} dB, delay {delay(line) * 1e12:.0f} ps")
    for f in (250e6, 1e9, 5e9):
        impedance = characteristic_impedance(line, np.array([f]))[0]
        print(f"line impedance at {f / 1e9:g} GHz: {abs(impedance):.1f} ohm, {np.degrees(np.angle(impedance)):.1f} deg")

    if args.plot:
        with tempfile.TemporaryDirectory() as folder:
            print("running ngspice .ac on channel3")
            ladder_network = simulate_sparameters(netlist, "channel3", port_names(3), frequency, folder,
                                                  port_capacitance=args.io_esd)
        figures = crosstalk(ladder_network, 1e9)
        print(f"ladder at 1 GHz: S21 {figures['s21_db']:.2f} dB, FEXT {figures['fext_db']:.2f} dB, "
              f"NEXT {figures['next_db']:.2f} dB")
        plot_loss(args.plot, ladder_network, target)
        print(f"wrote {args.plot}")


if __name__ == "__main__":
    main(sys.argv[1:])
