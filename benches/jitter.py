# ------------------------------------------------------------------------------
# jitter.py : CLK90 random jitter estimate from noise and kicks
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import cell, line  # noqa: E402
from sim import cost, spice, waves  # noqa: E402

FREQUENCY = 533e6
EDGE = 60e-12
# The reference cycles of the first runs agreed within 0.02 ps against kick
# shifts of 0.03 to 0.45 ps, so two of each are enough.
WARM_CYCLES = 2
REFERENCE_CYCLES = 2
SEARCH_SPAN = 1

# Charge kicks: a current pulse of 2 ps edges and 4 ps top, 0.12 fC in all,
# one a node at mid-swing. Kicks at 30 and 70 % of each swing need twice the
# cycles, which is over the bench's budget (doc/notes/jitter.rst).
KICK_AMPS = 20e-6
KICK_RISE = 2e-12
KICK_WIDTH = 4e-12
KICK_CHARGE = KICK_AMPS * (KICK_WIDTH + KICK_RISE)
KICK_POINTS = (0.5,)

# the edge path is searched until this long after the output edge, so that the
# last nodes reach 90 % of their swing inside it
TAIL = 200e-12

# noise current of each node, white part
NOISE_BAND = (1e9, 1e10)
PIN_OHMS = 1.0

CELL_FILE = spice.ROOT / "cells" / "dll_cell.spice"

# second buffer on the cell output, loaded as the CLK90 buffer
REGISTER_BUFFER = ["xregbuf dut_out reg_out vdd 0 dll_obuf",
                   "xregflop reg_out 0 0 0 vdd vdd reg_q sky130_fd_sc_hd__dfxtp_1",
                   "creg reg_out 0 50f $ route, estimate"]


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Flat netlist of the cell and buffer
# ------------------------------------------------------------------------------

def subcircuits(*texts):
    """Subcircuit bodies by name: (ports, element lines)."""
    found = {}
    for text in texts:
        text = re.sub(r"\n\+", " ", text)
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends\b", text):
            body = []
            for row in match[3].splitlines():
                row = re.sub(r"\s\$.*$", "", row).strip()
                if row and not row.startswith("*") and not row.startswith("."):
                    body.append(row)
            found[match[1].lower()] = (match[2].split(), body)
    return found


def flatten(library, name, prefix, nodes):
    """Element lines of subcircuit `name` with its own subcircuits expanded.
    `nodes` maps its ports to outer nodes; inner nodes get `prefix`."""
    ports, body = library[name.lower()]
    if len(ports) != len(nodes):
        raise MeasureError(f"{name} has {len(ports)} ports, {len(nodes)} given")
    mapping = dict(zip(ports, nodes))

    def node(inner):
        return "0" if inner == "0" else mapping.get(inner, f"{prefix}_{inner}")

    lines = []
    for row in body:
        words = row.split()
        head = words[0].lower()
        if head.startswith("x"):
            split = next((k for k, word in enumerate(words) if "=" in word), len(words))
            model = words[split - 1]
            pins = words[1:split - 1]
            if model.lower() in library:
                lines += flatten(library, model, f"{prefix}_{words[0]}", [node(pin) for pin in pins])
            else:
                lines.append(" ".join([f"{words[0]}_{prefix}", *(node(pin) for pin in pins),
                                       *words[split - 1:]]))
        elif head[0] in "rc":
            lines.append(" ".join([f"{words[0]}_{prefix}", node(words[1]), node(words[2]),
                                   *words[3:]]))
        else:
            raise MeasureError(f"{name}: element {words[0]} is not expanded")
    return lines


def flat_nodes(lines):
    """Node names of flattened element lines that carry a prefix."""
    found = []
    for row in lines:
        words = row.split()
        split = next((k for k, word in enumerate(words) if "=" in word), len(words))
        pins = words[1:split - 1] if row.lower().startswith("x") else words[1:3]
        found += [pin for pin in pins if pin.startswith(("cell_", "buf_")) and pin not in found]
    return found


def path_circuit(where, code):
    """Cell under test and CLK90 buffer, flat, with their code lines."""
    library = subcircuits(where.netlist.read_text(errors="replace"), CELL_FILE.read_text())
    codes = [f"c{k}" for k in range(line.COARSE_TOP)] + [f"f{k}" for k in range(line.FINE_TOP)]
    lines = flatten(library, "dll_cell", "cell", ["dut_in", "dut_out", *codes, "vdd", "0"])
    lines += flatten(library, "dll_obuf", "buf", ["dut_out", "buf_out", "vdd", "0"])
    nodes = flat_nodes(lines)
    return lines, nodes + [node for node in ("dut_out", "buf_out") if node not in nodes]


def code_lines(code, vdd, buffered):
    """Code lines at one code, through kit buffers or straight from sources."""
    rows = []
    bits = line.code_bits(*code)
    names = [f"c{k}" for k in range(line.COARSE_TOP)] + [f"f{k}" for k in range(line.FINE_TOP)]
    for name, bit in zip(names, bits):
        if buffered:
            rows.append(f"v{name} s{name} 0 {vdd * bit:g}")
            rows.append(f"xb{name} s{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
        else:
            rows.append(f"v{name} {name} 0 {vdd * bit:g}")
    return rows


# ------------------------------------------------------------------------------
# Transient with charge kicks
# ------------------------------------------------------------------------------

def kick_deck(where, code, kicks, cycles, name):
    """The cell under test loaded as in the line: the driver cell's output
    carries two buffers beside it, and its own output the next cell's input,
    the CLK90 buffer with flop and route, and the register clock buffer.
    `kicks` are (node, time) pairs."""
    t = 1 / FREQUENCY
    lines, nodes = path_circuit(where, code)
    stop = line.REST + cycles * t + t / 2
    body = [f"vdd vdd 0 {where.vdd}",
            f"vclk clk 0 pulse(0 {where.vdd} {line.REST:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{t / 2 - EDGE:.5e} {t:.6e})",
            "rsource clk drive 50",
            *code_lines(code, where.vdd, buffered=True),
            "xdrive drive dut_in " + " ".join(f"c{k}" for k in range(line.COARSE_TOP)) + " "
            + " ".join(f"f{k}" for k in range(line.FINE_TOP)) + " vdd 0 dll_cell",
            *cell.tap_loads("dut_in", "in"),
            *lines,
            *cell.next_input("dut_out", "next"),
            "xflop buf_out 0 0 0 vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1",
            "croute buf_out 0 50f $ route to the capture flop, estimate",
            *REGISTER_BUFFER]
    for index, (node, time) in enumerate(kicks):
        body.append(f"ikick{index} 0 {node} pulse(0 {KICK_AMPS:g} {time:.6e} {KICK_RISE:g} "
                    f"{KICK_RISE:g} {KICK_WIDTH:g} 1)")
    saved = ["dut_in", *nodes]
    body += [spice.OPTIONS,
             ".save " + " ".join(f"v({node})" for node in saved),
             spice.tran(stop),
             ".control", "run", cost.RUSAGE,
             f"wrdata {name}.txt " + " ".join(f"v({node})" for node in saved),
             "quit", ".endc"]
    text = spice.deck(where, f"* cell and buffer at {code[0]}/{code[1]}, charge kicks",
                      "\n".join(body), parents=["dll_cell"])
    return text, stop


def transitions(table, nodes, t_from, t_to, vdd):
    """Nodes that cross mid-supply exactly once in [t_from, t_to], with the
    times of 10, 30, 50, 70 and 90 % of their swing."""
    time = table["time"]
    found = {}
    for node in nodes:
        volts = table[f"v({node})"]
        span = (time >= t_from) & (time <= t_to)
        crossings = [(edge, waves.crossings(time[span], volts[span], vdd / 2, edge))
                     for edge in ("rise", "fall")]
        if sum(times.size for _, times in crossings) != 1:
            continue
        edge = next(edge for edge, times in crossings if times.size)
        levels = (0.1, 0.3, 0.5, 0.7, 0.9) if edge == "rise" else (0.9, 0.7, 0.5, 0.3, 0.1)
        marks = []
        for level in levels:
            hit = waves.crossings(time[span], volts[span], level * vdd, edge)
            if hit.size != 1:
                break
            marks.append(hit[0])
        if len(marks) == 5:
            found[node] = np.array(marks)
    if not found:
        raise MeasureError("no node of the cell switches between the input and output edges")
    return found


def edge_delays(table, vdd):
    """Delay of each rising edge from dut_in to buf_out."""
    t_in = waves.crossings(table["time"], table["v(dut_in)"], vdd / 2, "rise")
    t_out = waves.crossings(table["time"], table["v(buf_out)"], vdd / 2, "rise")
    return t_in, waves.next_after(t_in, t_out) - t_in


def sensitivities(delays, first, count, reference):
    """Edge shift of each kicked cycle against the mean of the reference
    cycles before it, in s."""
    delays = np.asarray(delays, dtype=float)
    if first - reference < 0 or first + count > delays.size:
        raise MeasureError("the run holds fewer cycles than the kicks need")
    base = delays[first - reference:first]
    if not np.all(np.isfinite(base)) or not np.all(np.isfinite(delays[first:first + count])):
        raise MeasureError("a reference or kicked cycle has no output edge")
    return delays[first:first + count] - np.mean(base)


# ------------------------------------------------------------------------------
# Noise current at the bias points
# ------------------------------------------------------------------------------

def noise_deck(where, code, volts, node, name):
    """The path held at one instant of the edge: every switching node pinned
    to its voltage through a noiseless 1 ohm, and the noise current of `node`
    read across its pin."""
    lines, _ = path_circuit(where, code)
    body = [f"vdd vdd 0 {where.vdd}",
            *code_lines(code, where.vdd, buffered=False),
            *lines]
    for index, (pinned, level) in enumerate(volts.items()):
        if pinned == "dut_in":
            body.append(f"vpin_in dut_in 0 {level:.6f} ac 1")
            continue
        body.append(f"rpin{index} {pinned} pin{index} {PIN_OHMS:g} noisy=0")
        body.append(f"vpin{index} pin{index} 0 {level:.6f}")
    target = list(volts).index(node)
    body += [".options method=trap reltol=1e-3",
             f".noise v({node},pin{target}) vpin_in dec 10 {NOISE_BAND[0] / 10:g} "
             f"{NOISE_BAND[1]:g}",
             ".control", "run", cost.RUSAGE, "setplot noise1",
             f"wrdata {name}.txt onoise_spectrum", "quit", ".endc"]
    return spice.deck(where, f"* noise current of {node}", "\n".join(body), parents=["dll_cell"])


def read_spectrum(path):
    """Columns of a wrdata file of a noise plot, which starts with frequency."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [row.split() for row in handle if row.strip()]
    except OSError as error:
        raise MeasureError(f"no spectrum {path}: {error}") from error
    if header != ["frequency", "onoise_spectrum"] or not rows:
        raise MeasureError(f"{path}: not a frequency and onoise_spectrum table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2:
        raise MeasureError(f"{path}: rows do not match the header")
    return {"frequency": data[:, 0], "onoise_spectrum": data[:, 1]}


def white_density(table):
    """Noise current density in A^2/Hz over NOISE_BAND, from a 1 ohm pin."""
    frequency = table["frequency"]
    spectrum = table["onoise_spectrum"]
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if np.count_nonzero(band) < 2 or not np.all(np.isfinite(spectrum[band])):
        raise MeasureError("the noise spectrum does not cover its band")
    if np.any(spectrum[band] <= 0):
        raise MeasureError("the noise spectrum holds a density that is not positive")
    return float(np.median((spectrum[band] / PIN_OHMS) ** 2))


def node_variance(density, gammas, marks):
    """Edge variance from one node, in s^2: half its one-sided white current
    density times the mean square sensitivity over its 10 to 90 % swing."""
    gammas = np.asarray(gammas, dtype=float)
    if density < 0 or not np.isfinite(density) or gammas.size == 0:
        raise MeasureError("a node needs a density and its sensitivities")
    if not np.all(np.isfinite(gammas)):
        raise MeasureError("a sensitivity is not a number")
    swing = float(marks[-1] - marks[0])
    if not swing > 0:
        raise MeasureError("a node's swing has no duration")
    return density / 2 * float(np.mean(gammas ** 2)) * swing


def total_rms(cell_variances, buffer_variances):
    """CLK90 against CLK0: the cell and CLK90 buffer, and the CLK0 buffer,
    which is the same circuit at the same bias."""
    parts = np.concatenate([np.asarray(cell_variances, dtype=float),
                            2 * np.asarray(buffer_variances, dtype=float)])
    if parts.size == 0 or np.any(parts < 0) or not np.all(np.isfinite(parts)):
        raise MeasureError("variances must be finite and not negative")
    return float(np.sqrt(np.sum(parts)))


def main():
    where = spice.corner()
    meter = cost.Meter()
    t = 1 / FREQUENCY
    code = line.estimates(where, [t / 4], "jitter", SEARCH_SPAN, meter)[t / 4]
    print(f"# estimate, not a transient: cell and buffer at code {code[0]}/{code[1]}, "
          f"the {FREQUENCY / 1e6:.0f} MHz lock code of the cell deck")

    # edge path and its bias points
    cycles = WARM_CYCLES + 1
    text, _ = kick_deck(where, code, [], cycles, "path")
    folder, log = spice.simulate(where, "path", text)
    meter.add(log)
    table = waves.read_table(folder / "path.txt")
    _, nodes = path_circuit(where, code)
    t_in, delays = edge_delays(table, where.vdd)
    start = t_in[WARM_CYCLES - 1]
    marks = transitions(table, nodes, start, start + delays[WARM_CYCLES - 1] + TAIL, where.vdd)
    marks = {node: times - start for node, times in marks.items()}

    # kicks, one a cycle after the reference cycles
    kicks, owners = [], []
    first = WARM_CYCLES + REFERENCE_CYCLES
    for node, times in marks.items():
        for point in KICK_POINTS:
            moment = np.interp(point, [0.1, 0.3, 0.5, 0.7, 0.9], times)
            kicks.append((node, start + (first + len(kicks) - WARM_CYCLES + 1) * t + moment))
            owners.append(node)
    text, _ = kick_deck(where, code, kicks, first + len(kicks) + 1, "kicks")
    folder_kicks, log = spice.simulate(where, "kicks", text)
    meter.add(log)
    _, kicked = edge_delays(waves.read_table(folder_kicks / "kicks.txt"), where.vdd)
    shifts = sensitivities(kicked, first, len(kicks), REFERENCE_CYCLES)
    gammas = {node: shifts[[k for k, owner in enumerate(owners) if owner == node]] / KICK_CHARGE
              for node in marks}

    # noise current of each node at its mid-swing instant
    jobs = {}
    for index, (node, times) in enumerate(marks.items()):
        instant = start + times[2]
        volts = {"dut_in": float(np.interp(instant, table["time"], table["v(dut_in)"]))}
        volts.update({other: float(np.interp(instant, table["time"], table[f"v({other})"]))
                      for other in marks})
        jobs[f"noise{index}"] = noise_deck(where, code, volts, node, f"noise{index}")
    runs = meter.add_runs(spice.run_jobs(where, jobs, limit=2))
    cell_parts, buffer_parts = [], []
    for index, (node, times) in enumerate(marks.items()):
        density = white_density(read_spectrum(runs[f"noise{index}"][0] / f"noise{index}.txt"))
        variance = node_variance(density, gammas[node], times[[0, 4]])
        (buffer_parts if node.startswith("buf") or node == "buf_out" else cell_parts).append(variance)
        print(f"# {node}: {density:.3e} A^2/Hz, sensitivity "
              + ", ".join(f"{gamma * 1e-15 * 1e12:+.3f}" for gamma in gammas[node])
              + f" ps/fC, {np.sqrt(variance) * 1e15:.1f} fs rms")
    print("# estimate: white channel noise at the mid-swing bias of each switching node, "
          "weighted by the edge shift of charge kicks; flicker noise and the receiver "
          "branches are left out")
    print(meter.line())
    spice.report({"clk90_rj_rms_fs": total_rms(cell_parts, buffer_parts) * 1e15,
                  "cell_rj_rms_fs": np.sqrt(np.sum(cell_parts)) * 1e15,
                  "buffer_rj_rms_fs": np.sqrt(np.sum(buffer_parts)) * 1e15,
                  "nodes": len(marks), "kicks": len(kicks)})


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, waves.WaveError, MeasureError, line.MeasureError,
            cost.CostError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
