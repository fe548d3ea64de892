# ------------------------------------------------------------------------------
# channel.py  Coupled RLGC board channel generator
# ------------------------------------------------------------------------------

import argparse
import functools
import math
import pathlib
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

# ------------------------------------------------------------------------------
# Board values
# ------------------------------------------------------------------------------

LENGTH         = 0.400      # m, trace
EPSILON_EFF    = 4.0        # stripline, both modes
Z_ODD          = 50.0       # ohm
Z_EVEN         = 62.0       # ohm
R_DC           = 20.0       # ohm/m, each line
SKIN           = 1.22e-2    # ohm/(m sqrt(Hz)), roughness included
LOSS_TANGENT   = 0.022

VIA_L          = 0.30e-9    # H, barrel
VIA_C          = 0.40e-12   # F, pad and antipad
CONNECTOR_L    = 1.20e-9    # H, each pin
CONNECTOR_K    = 0.20       # pin to pin
CONNECTOR_C    = 0.40e-12   # F, pin to ground
CONNECTOR_CM   = 0.05e-12   # F, pin to pin

REFERENCE      = 50.0       # ohm, each side
SECTIONS       = 3
LUMPED_SECTION = 1          # holds the lowest-corner pair
CORNERS        = (3e7, 3e8, 3e9)    # Hz, starting corners of the loss pairs
FIT_BAND       = (3e7, 4e9)         # Hz

ROOT    = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.spice"
PLOT    = ROOT / "doc" / "plots" / "channel_loss.png"
LIGHT   = 299792458.0
DIGITS  = 4


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


# ------------------------------------------------------------------------------
# Distributed line
# ------------------------------------------------------------------------------

def velocity():
    return LIGHT / math.sqrt(EPSILON_EFF)


def line_delay():
    return LENGTH / velocity()


def line_matrices():
    """Per-metre inductance and capacitance matrices from the modal impedances."""
    v = velocity()
    self_l = (Z_EVEN + Z_ODD) / (2 * v)
    mutual_l = (Z_EVEN - Z_ODD) / (2 * v)
    ground_c = 1 / (Z_EVEN * v)
    mutual_c = (1 / Z_ODD - 1 / Z_EVEN) / (2 * v)
    return self_l, mutual_l, ground_c, mutual_c


def skin_impedance(freq):
    """R_DC at low frequency, SKIN * sqrt(f) * (1 + j) once the skin depth is small."""
    corner = R_DC ** 2 / (2 * SKIN ** 2)
    return R_DC * np.sqrt(1 + 1j * freq / corner)


def line_abcd(freq):
    """Odd-mode ABCD of the distributed trace."""
    omega = 2 * np.pi * freq
    v = velocity()
    series = skin_impedance(freq) + 1j * omega * Z_ODD / v
    c_odd = 1 / (Z_ODD * v)
    shunt = omega * c_odd * LOSS_TANGENT + 1j * omega * c_odd
    gamma = np.sqrt(series * shunt) * LENGTH
    z_line = np.sqrt(series / shunt)
    return np.array([[np.cosh(gamma), z_line * np.sinh(gamma)],
                     [np.sinh(gamma) / z_line, np.cosh(gamma)]])


# ------------------------------------------------------------------------------
# Two-port algebra
# ------------------------------------------------------------------------------

def series_abcd(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def shunt_abcd(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def delay_abcd(freq, z0, delay):
    phase = 2 * np.pi * freq * delay + 0j
    return np.array([[np.cos(phase), 1j * z0 * np.sin(phase)],
                     [1j * np.sin(phase) / z0, np.cos(phase)]])


def cascade(*blocks):
    total = blocks[0]
    for block in blocks[1:]:
        total = np.einsum("ijf,jkf->ikf", total, block)
    return total


def s21(abcd, z0=REFERENCE):
    (a, b), (c, d) = abcd
    return 2 / (a + b / z0 + c * z0 + d)


def s11(abcd, z0=REFERENCE):
    (a, b), (c, d) = abcd
    return (a + b / z0 - c * z0 - d) / (a + b / z0 + c * z0 + d)


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

@dataclass
class Channel:
    section_r: float          # ohm, DC part of each series branch
    sections: list            # (R, L) of the R||L pairs in each series branch
    nodes: list               # (R, C) of the R-C branches at each shunt node
    delay: float              # s, T lines
    common_z: float           # ohm, common-mode T line


def pair_impedance(freq, resistance, inductance):
    jwl = 2j * np.pi * freq * inductance
    return resistance * jwl / (resistance + jwl)


def branch_admittance(freq, resistance, capacitance):
    jwc = 2j * np.pi * freq * capacitance
    return jwc / (1 + resistance * jwc)


def ladder_abcd(freq, channel):
    def shunt(branches):
        return shunt_abcd(sum(branch_admittance(freq, r, c) for r, c in branches))

    blocks = [shunt(channel.nodes[0])]
    for pairs, branches in zip(channel.sections, channel.nodes[1:]):
        series = channel.section_r + sum(pair_impedance(freq, r, l) for r, l in pairs)
        blocks += [series_abcd(series), shunt(branches)]
    return cascade(*blocks)


def channel_abcd(freq, channel):
    """Odd-mode half circuit: via, delay, ladder, connector, via."""
    omega = 2 * np.pi * freq
    via = [series_abcd(1j * omega * VIA_L), shunt_abcd(1j * omega * VIA_C)]
    connector = [series_abcd(1j * omega * CONNECTOR_L * (1 - CONNECTOR_K)),
                 shunt_abcd(1j * omega * (CONNECTOR_C + 2 * CONNECTOR_CM))]
    return cascade(*via, delay_abcd(freq, Z_ODD, channel.delay),
                   ladder_abcd(freq, channel), *connector, *via)


def differential_s21(freq, channel=None):
    channel = channel or design()
    return s21(channel_abcd(np.atleast_1d(np.asarray(freq, dtype=float)), channel))


def loss_db(freq, channel=None):
    return -20 * np.log10(np.abs(differential_s21(freq, channel)))


# With the delay taken out, the ladder's L and C are far too small to hide a
# series R or shunt G, and a plain RLGC split mismatches it by several dB.
# The loss is therefore shared equally between series and shunt branches
# (R / L = G / C, the distortionless condition), which leaves the attenuation
# R / 2Z0 + G Z0 / 2 as it was and the image impedance at Z_ODD.
#
# The lowest-corner pair acts only below about 100 MHz, where the ladder is
# electrically small, so it is placed once in the middle section with its
# dual at one node instead of in every section.
def from_loss_branches(pair_r, corners, delay, exact=False):
    """Series R||L pairs per section and their shunt R-C duals per node."""
    keep = float if exact else rounded
    pairs = [(r, r / (2 * np.pi * corner)) for r, corner in zip(pair_r, corners)]
    lowest, spread = pairs[0], pairs[1:]

    def dual(r, l, share=1.0):
        return keep(Z_ODD ** 2 / (r * share)), keep(l * share / Z_ODD ** 2)

    lumped = (keep(lowest[0] * SECTIONS), keep(lowest[1] * SECTIONS))
    sections = [[(keep(r), keep(l)) for r, l in spread] for _ in range(SECTIONS)]
    sections[LUMPED_SECTION].insert(0, lumped)

    nodes = []
    for index in range(SECTIONS + 1):
        share = 0.5 if index in (0, SECTIONS) else 1.0
        nodes.append([dual(r, l, share) for r, l in spread])
    nodes[LUMPED_SECTION + 1].insert(0, dual(*lowest, SECTIONS))

    return Channel(section_r=keep(R_DC * LENGTH / SECTIONS), sections=sections,
                   nodes=nodes, delay=keep(delay), common_z=keep((Z_EVEN - Z_ODD) / 2))


def fit_trace():
    """Fit the loss branches and the delay to the distributed trace."""
    low, high = FIT_BAND
    freq = np.concatenate([np.logspace(np.log10(low), 8.5, 20),
                           np.linspace(10 ** 8.5, high, 80)])
    target = s21(line_abcd(freq))
    count = len(CORNERS)

    def trace(params):
        pair_r = np.exp(params[:count])
        corners = np.exp(params[count:2 * count])
        channel = from_loss_branches(pair_r, corners, params[-1] * 1e-9, exact=True)
        return cascade(delay_abcd(freq, Z_ODD, channel.delay),
                       ladder_abcd(freq, channel))

    def residual(params):
        error = np.log(s21(trace(params)) / target)
        return np.concatenate([error.real, error.imag])

    start = [math.log(100.0)] * count + [math.log(c) for c in CORNERS]
    start.append(line_delay() * 1e9)
    result = least_squares(residual, start, x_scale="jac")
    pair_r = np.exp(result.x[:count])
    corners = np.exp(result.x[count:2 * count])
    return from_loss_branches(pair_r, corners, result.x[-1] * 1e-9)


@functools.cache
def design():
    return fit_trace()


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def pulse_spectrum(freq, width, edge, start):
    """Trapezoid of 50% width `width` and linear edges `edge`, rising at `start`."""
    centre = start + edge / 2 + width / 2
    return (width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_response(width=500e-12, edge=60e-12, start=200e-12, step=2e-12,
                   points=1 << 14, amplitude=1.0, channel=None):
    """Differential output for a differential source of `amplitude` behind 50 ohm per side."""
    freq = np.fft.rfftfreq(points, step)
    response = differential_s21(freq, channel) / 2
    spectrum = amplitude * pulse_spectrum(freq, width, edge, start) * response
    time = np.arange(points) * step
    return time, np.fft.irfft(spectrum, points) / step


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def value(number):
    return f"{number:.{DIGITS}g}"


def side_lines(side, channel):
    lines = [f"* {side} side",
             f"lvia1_{side} in_{side} via1_{side} {value(VIA_L)}",
             f"cvia1_{side} via1_{side} 0 {value(VIA_C)}",
             f"tline_{side} via1_{side} mode_near lad0_{side} mode_far "
             f"z0={value(Z_ODD)} td={value(channel.delay)} rel=10"]

    for index, branches in enumerate(channel.nodes):
        node = f"lad{index}_{side}"
        for number, (r, c) in enumerate(branches, 1):
            tap = f"g{index}{number}_{side}"
            lines.append(f"rg{index}{number}_{side} {node} {tap} {value(r)}")
            lines.append(f"cg{index}{number}_{side} {tap} 0 {value(c)}")
        if index == SECTIONS:
            break

        section = index + 1
        previous = f"s{section}0_{side}"
        lines.append(f"rs{section}_{side} {node} {previous} {value(channel.section_r)}")
        pairs = channel.sections[index]
        for number, (r, l) in enumerate(pairs, 1):
            following = (f"lad{section}_{side}" if number == len(pairs)
                         else f"s{section}{number}_{side}")
            lines.append(f"rp{section}{number}_{side} {previous} {following} {value(r)}")
            lines.append(f"lp{section}{number}_{side} {previous} {following} {value(l)}")
            previous = following

    lines += [f"lconn_{side} lad{SECTIONS}_{side} conn_{side} {value(CONNECTOR_L)}",
              f"cconn_{side} conn_{side} 0 {value(CONNECTOR_C)}",
              f"lvia2_{side} conn_{side} out_{side} {value(VIA_L)}",
              f"cvia2_{side} out_{side} 0 {value(VIA_C)}"]
    return lines


def netlist(channel=None):
    channel = channel or design()
    self_l, mutual_l, ground_c, mutual_c = line_matrices()
    rule = "* " + "-" * 78
    lines = [
        "* Generated by `python3 -m bonedge.channel`. Do not edit by hand.",
        rule,
        "* channel.spice  Differential board channel, coupled RLGC",
        rule,
        "*",
        f"* trace {LENGTH:.3f} m, L11 {self_l * 1e9:.1f} nH/m, L12 {mutual_l * 1e9:.1f} nH/m,"
        f" C1g {ground_c * 1e12:.1f} pF/m, C12 {mutual_c * 1e12:.1f} pF/m",
        f"* loss {loss_db(1e9, channel)[0]:.2f} dB at 1 GHz, {loss_db(0.0, channel)[0]:.2f} dB at DC,"
        f" 50 ohm per side",
        "*",
        "* The T lines hold the trace's delay and coupling in modal form: one",
        "* odd-mode line per side over a floating node, and the common-mode line",
        "* from that node to ground. The ladder behind them holds the skin and",
        "* dielectric loss with the delay taken out. Each shunt R-C branch is the",
        "* dual of a series R||L pair (R' = Z0^2 / R, C' = L / Z0^2), so the ladder",
        "* stays at the odd-mode impedance although its own L and C are small.",
        "* The delay is placed at the far end so that echoes between the receiver",
        "* pad and the channel pass through the lossy ladder twice.",
        "",
        ".subckt channel in_p in_n out_p out_n",
    ]
    lines += side_lines("p", channel)
    lines += side_lines("n", channel)
    lines += [
        "* common mode and coupling",
        f"tline_cm mode_near 0 mode_far 0 z0={value(channel.common_z)}"
        f" td={value(channel.delay)} rel=10",
        f"kconn lconn_p lconn_n {value(CONNECTOR_K)}",
        f"cconn_pn conn_p conn_n {value(CONNECTOR_CM)}",
        ".ends channel",
    ]
    return "\n".join(lines) + "\n"


def parse_values(text):
    """Element name to value, for checks of a committed netlist."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        name = fields[0].lower()
        if name[0] in "rlck":
            values[name] = float(fields[-1])
        elif name[0] == "t":
            values[name] = float(re.search(r"td=(\S+)", line).group(1))
    return values


def reactive_count(text):
    return sum(1 for name in parse_values(text) if name[0] in "lc")


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(path, channel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.logspace(7, np.log10(4e9), 400)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(freq / 1e9, -20 * np.log10(np.abs(s21(line_abcd(freq)))),
                  color="0.6", linestyle="--", label="distributed trace alone")
    axes.semilogx(freq / 1e9, loss_db(freq, channel), color="C0",
                  label="channel model")
    axes.axvline(1.0, color="0.8", linewidth=0.8)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_xlim(freq[0] / 1e9, freq[-1] / 1e9)
    axes.invert_yaxis()
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write the channel netlist.")
    parser.add_argument("--plot", action="store_true", help="also write the loss plot")
    parser.add_argument("--output", type=pathlib.Path, default=NETLIST, help="netlist to write")
    args = parser.parse_args()
    output = args.output.resolve()

    channel = design()
    text = netlist(channel)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)

    freq = np.linspace(1e7, 4e9, 400)
    group = -np.gradient(np.unwrap(np.angle(differential_s21(freq, channel))),
                         2 * np.pi * freq)
    at_1g = np.argmin(np.abs(freq - 1e9))
    print(f"loss at 1 GHz   {loss_db(1e9, channel)[0]:7.3f} dB")
    print(f"loss at DC      {loss_db(0.0, channel)[0]:7.3f} dB")
    print(f"group delay     {group[at_1g] * 1e9:7.3f} ns at 1 GHz")
    print(f"T line delay    {channel.delay * 1e9:7.3f} ns")
    print(f"reactive parts  {reactive_count(text):7d}")
    print(f"wrote {output}")

    if args.plot:
        plot(PLOT, channel)
        print(f"wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
