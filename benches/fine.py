# ------------------------------------------------------------------------------
# fine.py : fine unit bench over every fine code
# ------------------------------------------------------------------------------
import hashlib
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import cell  # noqa: E402
from sim import cost, spice, waves  # noqa: E402

FINE_CODES = cell.FINE_CODES
EDGES = ("rise", "fall")

# The coarse line's output gate (dll_coarse xr0) switches on port b (t0) at
# coarse code 0 and on port a (r1) at every other code, with the other input
# high. Both cases run, each in its own deck.
PORTS = {
    "turn":   {"gate": "xgate vdd drive mid vdd 0 dll_nand2",   "c0": 0},
    "return": {"gate": "xgate drive vdd mid vdd 0 dll_nand2",   "c0": 1},
}

PARENTS = ["dll_nand2", "dll_obuf"]

# Code lines step at the start of each window and have settled long before
# the clock rises. Each half period holds one edge through the unit with its
# widest code and leaves the stage at rest before the next edge.
CODE_SETTLE = 400e-12
HALF_PERIOD = 700e-12

SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends\b")


class BenchError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Cell files
# ------------------------------------------------------------------------------

def subckt_lines(text, name):
    """Port names and body lines of one subcircuit in a netlist's text, with
    continuation lines joined."""
    for found in SUBCKT.finditer(text):
        if found.group(1).lower() != name:
            continue
        joined = []
        for line in found.group(2).splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line.strip())
        ports = joined[0].split()
        body = [line for line in joined[1:] if line and not line.startswith("*")]
        return ports, body
    raise BenchError(f"no subcircuit {name}")


def fine_ports(netlist_text):
    """Port order of dll_fine in the netlist under test, checked by name."""
    ports, _ = subckt_lines(netlist_text, "dll_fine")
    ports = [port.lower() for port in ports]
    wanted = {"in", "out", "vdd", "vss"} | {f"f{k}" for k in range(FINE_CODES)}
    if sorted(ports) != sorted(wanted):
        raise BenchError(f"dll_fine ports are {' '.join(ports)}")
    return ports


def output_stage(cell_text):
    """The output stage of dll_cell (its two MOSFETs and wire estimate) as the
    subcircuit fine_output_stage, taken line for line from the cell file."""
    _, body = subckt_lines(cell_text, "dll_cell")
    devices = [line for line in body
               if line.lower().startswith("x") and "sky130_fd_pr__" in line.lower()]
    wires = [line for line in body if line.lower().startswith("c")]
    if len(devices) != 2 or any(set(line.split()[1:5]) - {"out", "load", "vdd", "vss"}
                                for line in devices):
        raise BenchError("dll_cell output stage is not two MOSFETs between load and out")
    return "\n".join([".subckt fine_output_stage load out vdd vss", *devices, *wires,
                      ".ends fine_output_stage"])


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def windows(scale):
    """Start of each fine code window and the end of the last one."""
    length = CODE_SETTLE + 2 * scale * HALF_PERIOD
    return np.arange(FINE_CODES + 1) * length, (FINE_CODES + 1) * length


def clock_source(starts, scale, vdd):
    """One pulse a window, rising once the code lines have settled."""
    points = ["0 0"]
    for start in starts:
        rise = start + CODE_SETTLE
        fall = rise + scale * HALF_PERIOD
        points += [f"{rise:.4e} 0", f"{rise + cell.EDGE:.4e} {vdd}",
                   f"{fall:.4e} {vdd}", f"{fall + cell.EDGE:.4e} 0"]
    return f"vclk clk 0 pwl({' '.join(points)})"


def code_sources(starts, vdd):
    """Buffered PWL sources of f0..f30, thermometer from code 0 to 31."""
    plan = [(0, fine) for fine in range(FINE_CODES + 1)]
    return [line for line in cell.pwl_sources(plan, starts, vdd)
            if line.startswith(("vf", "xbf"))]


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def edge_delays(table, vdd, starts, stop):
    """Delay of each window's edge from the output gate's input (drive) to the
    output stage (out), by the edge at out. The path inverts, so a rising
    out follows a falling drive."""
    for name in ("time", "v(drive)", "v(out)"):
        if name not in table:
            raise waves.WaveError(f"table has no {name}")
    level = vdd / 2
    found = {}
    for edge, cause in (("rise", "fall"), ("fall", "rise")):
        t_in = waves.crossings(table["time"], table["v(drive)"], level, cause)
        t_out = waves.crossings(table["time"], table["v(out)"], level, edge)
        found[edge] = cell.window_delays(t_in, t_out, starts, stop, settle=CODE_SETTLE)
    return found


def fine_figures(sweeps):
    """Figures from delays by (port, edge), each a sweep of fine codes 0..31.

    Every port needs both edges, and every step must be finite and not
    negative. Ranges are the smaller over the ports."""
    if not sweeps:
        raise BenchError("no delay sweeps")
    ports = {port for port, _ in sweeps}
    if set(sweeps) != {(port, edge) for port in ports for edge in EDGES}:
        raise BenchError("every drive port needs rising and falling sweeps")
    steps = {}
    for key, sweep in sweeps.items():
        steps[key] = cell.fine_steps(sweep)
        if np.any(steps[key] < 0):
            code = int(np.argmin(steps[key]))
            raise BenchError(f"{key[0]} {key[1]}: delay falls from code {code} to {code + 1}")
    everything = np.concatenate(list(steps.values()))
    span = {key: sweep[-1] - sweep[0] for key, sweep in sweeps.items()}
    return {
        "step_max_ps": np.max(everything) * 1e12,
        "step_min_ps": np.min(everything) * 1e12,
        "range_rise_ps": min(span[(port, "rise")] for port in ports) * 1e12,
        "range_fall_ps": min(span[(port, "fall")] for port in ports) * 1e12,
        "delay_code0_ps": max(sweep[0] for sweep in sweeps.values()) * 1e12,
    }


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def max_step():
    """The solver's step, halved when FINE_HALF_STEP=1."""
    half = os.environ.get("FINE_HALF_STEP", "0")
    if half not in ("0", "1"):
        raise BenchError(f"FINE_HALF_STEP is 0 or 1, not {half!r}")
    return spice.MAX_STEP / 2 if half == "1" else spice.MAX_STEP


def build(where, port, ports, stage, step):
    scale = cell.CORNER_SCALE.get((where.name, where.vdd, where.temp), cell.SLOW_SCALE)
    starts, stop = windows(scale)
    nodes = {"in": "mid", "out": "load", "vdd": "vdd", "vss": "0"}
    pins = " ".join(nodes.get(name, name) for name in ports)
    body = [
        f"vdd vdd 0 {where.vdd}",
        clock_source(starts, scale, where.vdd),
        "rsource clk clk_in 50",
        "",
        "* stage ahead of the output gate",
        "xshape clk_in vdd drive vdd 0 dll_nand2",
        "",
        "* output gate, fine unit, output stage",
        PORTS[port]["gate"],
        f"xfine {pins} dll_fine",
        stage,
        "xstage load out vdd 0 fine_output_stage",
        "",
        "* next cell input and two buffer inputs, as in the line",
        f"vcode0 scode0 0 {PORTS[port]['c0'] * where.vdd}",
        "xbcode0 scode0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2",
        *cell.next_input("out", "next"),
        "xbuf1 out buf1_out vdd 0 dll_obuf",
        "xbuf2 out buf2_out vdd 0 dll_obuf",
        "cbuf1 buf1_out 0 50f",
        "cbuf2 buf2_out 0 50f",
        "",
        *code_sources(starts, where.vdd),
        "",
        spice.OPTIONS,
        ".save v(drive) v(out)",
        spice.tran(stop, step),
        ".control",
        "run",
        cost.RUSAGE,
        "wrdata fine.txt v(drive) v(out)",
        ".endc",
    ]
    return starts, stop, "\n".join(body)


def write_table(path, sweeps):
    keys = sorted(sweeps)
    rows = ["code," + ",".join(f"{port}_{edge}_ps" for port, edge in keys)]
    for code in range(FINE_CODES + 1):
        rows.append(f"{code}," + ",".join(f"{sweeps[key][code] * 1e12:.3f}" for key in keys))
    path.write_text("\n".join(rows) + "\n")


def main():
    where = spice.corner()
    meter = cost.Meter()
    step = max_step()
    netlist = where.netlist.read_text()
    ports = fine_ports(netlist)
    cell_text = (spice.ROOT / "cells" / "dll_cell.spice").read_text()
    stage = output_stage(cell_text)

    jobs, timing = {}, {}
    for port in PORTS:
        name = f"fine_{port}"
        starts, stop, body = build(where, port, ports, stage, step)
        jobs[name] = spice.deck(where, "* fine unit over its codes", body,
                                parents=PARENTS)
        timing[name] = (port, starts, stop)
    runs = meter.add_runs(spice.run_jobs(where, jobs, limit=len(jobs)))

    sweeps = {}
    for name, (folder, _) in runs.items():
        port, starts, stop = timing[name]
        found = edge_delays(waves.read_table(folder / "fine.txt"), where.vdd, starts, stop)
        for edge in EDGES:
            sweeps[(port, edge)] = found[edge]
    write_table(where.folder / "fine_delays.csv", sweeps)
    figures = fine_figures(sweeps)

    # The digest tells whether two runs (a half-step pair) saw one circuit.
    texts = [netlist, cell_text] + [(spice.ROOT / "cells" / f"{name}.spice").read_text()
                                    for name in PARENTS]
    digest = hashlib.sha1("".join(texts).encode()).hexdigest()[:12]
    print(f"# max step {step * 1e12:g} ps, circuit {digest}, "
          f"peak memory {cost.peak_memory_gb():.2f} GB")
    print(meter.line())
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, waves.WaveError, BenchError, ValueError) as error:
        sys.exit(f"fine: {error}")
