#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cosim_walk.py : d_cosim pin order and walking-ones check
# ------------------------------------------------------------------------------
"""Usage: cosim_walk.py BUILD_DIR   (BUILD_DIR holds cosim/ and gets walk/)"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE.parent) not in sys.path:
    sys.path.insert(0, str(HERE.parent))

from benches import waves  # noqa: E402

DECK = HERE / "cosim_walk.cir"
VDD = 1.8
STEP = 1e-9
EDGE = 50e-12
SAMPLE = 0.8e-9
MAX_WIDTH = 31


class WalkError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Wrapper ports, bit by bit
# ------------------------------------------------------------------------------

def _bits(names):
    return {bit: name for bit, name in enumerate(names)}


PORT_BITS = {
    "pins_in": _bits([f"test_index{k}" for k in range(7)] + ["test_en", "preset_high"]
                     + [f"q{k}" for k in range(11)] + ["early", "rst_n", "clk"]),
    "fine_out": _bits([f"f{k}" for k in range(31)]),
    "ctrl_out": _bits([f"c{k}" for k in range(9)] + ["upd", "tdc_en", "line_en", "lock"]),
    "mon_out": _bits([f"fine_pub{k}" for k in range(5)] + [f"coarse_pub{k}" for k in range(4)]
                     + [f"fine{k}" for k in range(5)] + [f"coarse{k}" for k in range(4)]
                     + ["overflow", "underflow"]),
}

# test_index selects one bit of {mon_out, ctrl_out, fine_out}
FLAT = ([PORT_BITS["fine_out"][k] for k in range(31)]
        + [PORT_BITS["ctrl_out"][k] for k in range(13)]
        + [PORT_BITS["mon_out"][k] for k in range(20)])

ECHO_BASE = {"test_en": 1, "test_index6": 1}


# ------------------------------------------------------------------------------
# Pin order
# ------------------------------------------------------------------------------

PORT_LINE = re.compile(r"VL_(IN|OUT|INOUT)(\d*|W)\(&(\w+),(\d+),(\d+)(?:,\d+)?\);")


def read_ports(header):
    """Top-level ports in the order of Verilator's class header."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise WalkError(f"no Verilator header {header}: {error}") from error
    ports = []
    for line in text.splitlines():
        if not re.search(r"\bVL_(IN|OUT|INOUT)", line):
            continue
        found = PORT_LINE.search(line)
        if not found:
            raise WalkError(f"{header}: unparsed port line: {line.strip()}")
        kind, _, name, msb, lsb = found.groups()
        msb, lsb = int(msb), int(lsb)
        if lsb != 0 or msb < lsb:
            raise WalkError(f"{header}: port {name} is [{msb}:{lsb}], expected [n:0]")
        if msb + 1 > MAX_WIDTH:
            raise WalkError(f"{header}: port {name} is {msb + 1} bits, "
                            f"more than the shim's {MAX_WIDTH}")
        ports.append((kind.lower(), name, msb))
    if not ports:
        raise WalkError(f"{header}: no ports found")
    return ports


def pin_order(ports):
    """d_cosim input and output node names, each port from its top bit down."""
    order = {"in": [], "out": []}
    for kind, name, msb in ports:
        if kind == "inout":
            raise WalkError(f"port {name}: inout ports are not expected")
        if name not in PORT_BITS or len(PORT_BITS[name]) != msb + 1:
            raise WalkError(f"port {name}[{msb}:0] does not match the wrapper layout")
        order[kind] += [PORT_BITS[name][bit] for bit in range(msb, -1, -1)]
    return order["in"], order["out"]


def _bracket_lists(deck_text, instance):
    """The bracketed node lists of one instance in a deck."""
    joined = re.sub(r"\n\+", " ", deck_text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == instance:
            return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]
    raise WalkError(f"deck has no instance {instance}")


def deck_order(deck_text):
    """Input and output pins of the d_cosim instance, bridges checked against it."""
    lists = _bracket_lists(deck_text, "actrl")
    if len(lists) != 2:
        raise WalkError("actrl must carry one input and one output list")
    inputs = [name.removeprefix("d_") for name in lists[0]]
    outputs = [name.removeprefix("d_") for name in lists[1]]
    bridge_in = _bracket_lists(deck_text, "ain")
    bridge_out = _bracket_lists(deck_text, "aout")
    if bridge_in != [inputs, lists[0]]:
        raise WalkError("input bridge lists do not match the d_cosim inputs")
    if bridge_out != [lists[1], outputs]:
        raise WalkError("output bridge lists do not match the d_cosim outputs")
    return inputs, outputs


# ------------------------------------------------------------------------------
# Bridges and instance for bench decks
# ------------------------------------------------------------------------------

MODELS = """\
.model cosim_ctrl d_cosim simulation="{library}" delay=20p
.model bridge_in  adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p
"""

TEST_PINS = {"test_en"} | {f"test_index{k}" for k in range(7)}


def _card(head, groups, tail, width=8):
    lines = [head]
    for group in groups:
        lines.append("+ [")
        for start in range(0, len(group), width):
            lines.append("+  " + " ".join(group[start:start + width]))
        lines.append("+ ]")
    lines.append(f"+ {tail}")
    return "\n".join(lines)


def cosim_block(library, header, inputs, outputs):
    """Model cards, input bridge, d_cosim instance and output bridge for a deck.

    inputs maps every input pin except the test pins (tied to ground) to its
    analog node. outputs maps the output pins that the bench bridges to the
    node that drives the pin's kit buffer. The deck defines the parameter vdd."""
    pins_in, pins_out = pin_order(read_ports(header))
    missing = [pin for pin in pins_in if pin not in inputs and pin not in TEST_PINS]
    unknown = [pin for pin in list(inputs) + list(outputs)
               if pin not in pins_in + pins_out]
    if missing or unknown:
        raise WalkError("cosim_block: " + ", ".join(
            [f"input {pin} not connected" for pin in missing]
            + [f"no pin {pin}" for pin in unknown]))
    analog_in = [inputs.get(pin, "0") for pin in pins_in]
    digital_in = [f"d_{pin}" for pin in pins_in]
    digital_out = [f"d_{pin}" for pin in pins_out]
    bridged = [pin for pin in pins_out if pin in outputs]
    cards = [MODELS.format(library=library).rstrip(),
             _card("actrl_in", [analog_in, digital_in], "bridge_in"),
             _card("actrl", [digital_in, digital_out], "cosim_ctrl")]
    if bridged:
        cards.append(_card("actrl_out", [[f"d_{pin}" for pin in bridged],
                                         [outputs[pin] for pin in bridged]], "bridge_out"))
    return "\n".join(cards) + "\n"


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def logic_outputs(coarse, fine, coarse_pub, fine_pub, upd=0, tdc_en=0, line_en=0,
                  lock=0, underflow=0, overflow=0):
    """Output pins that are high for one state of dll_ctrl."""
    high = {f"c{k}" for k in range(coarse)} | {f"f{k}" for k in range(fine)}
    for name, value, width in (("coarse", coarse, 4), ("fine", fine, 5),
                               ("coarse_pub", coarse_pub, 4), ("fine_pub", fine_pub, 5)):
        high |= {f"{name}{k}" for k in range(width) if value >> k & 1}
    flags = {"upd": upd, "tdc_en": tdc_en, "line_en": line_en, "lock": lock,
             "underflow": underflow, "overflow": overflow}
    return high | {name for name, value in flags.items() if value}


# Start-up with taps 0 to 2 set and early high, then low from edge 9. The state
# after each rising edge of clk counted from reset release.
SEQUENCE = [
    dict(coarse=9, fine=31, coarse_pub=9, fine_pub=31, upd=1),
    dict(coarse=9, fine=31, coarse_pub=9, fine_pub=31, upd=1),
    dict(coarse=9, fine=31, coarse_pub=9, fine_pub=31, upd=1, line_en=1),
    dict(coarse=9, fine=31, coarse_pub=9, fine_pub=31, tdc_en=1, line_en=1),
    dict(coarse=9, fine=31, coarse_pub=9, fine_pub=31, tdc_en=1, line_en=1),
    dict(coarse=9, fine=31, coarse_pub=9, fine_pub=31, tdc_en=1, line_en=1),
    dict(coarse=2, fine=0, coarse_pub=2, fine_pub=0, upd=1, line_en=1),
    dict(coarse=2, fine=4, coarse_pub=2, fine_pub=0, upd=1, line_en=1),
    dict(coarse=2, fine=8, coarse_pub=2, fine_pub=4, upd=1, line_en=1),
    dict(coarse=2, fine=7, coarse_pub=2, fine_pub=7, upd=1, line_en=1),
]
EARLY_LOW_FROM = 9


def schedule():
    """Input levels and expected output levels for every step of the walk."""
    inputs = [name for name in PORT_BITS["pins_in"].values()]
    steps = []

    # each output alone
    for bit, name in enumerate(FLAT):
        drive = {"test_en": 1}
        for k in range(6):
            if bit >> k & 1:
                drive[f"test_index{k}"] = 1
        steps.append((drive, {name}))

    # each input echoed
    walked = [name for name in inputs if name not in ECHO_BASE]
    for name in [None] + walked:
        drive = dict(ECHO_BASE)
        if name:
            drive[name] = 1
        echo = {PORT_BITS["fine_out"][bit] for bit, pin in PORT_BITS["pins_in"].items()
                if drive.get(pin)}
        steps.append((drive, echo))

    # start-up through the co-simulated logic
    held = {"preset_high": 1, "q0": 1, "q1": 1, "q2": 1, "early": 1}
    reset = logic_outputs(**SEQUENCE[0])
    steps.append((dict(held), reset))
    steps.append((dict(held, rst_n=1), reset))
    for edge, state in enumerate(SEQUENCE, start=1):
        drive = dict(held, rst_n=1, early=int(edge < EARLY_LOW_FROM))
        steps.append((dict(drive, clk=1), logic_outputs(**state)))
        steps.append((drive, logic_outputs(**state)))

    return [({name: drive.get(name, 0) for name in inputs}, high) for drive, high in steps]


def stimulus(steps, vdd=VDD):
    """PWL sources for every input and the transient card."""
    names = list(steps[0][0])
    lines = []
    for name in names:
        points = ["0 0"]
        level = 0
        for index, (drive, _) in enumerate(steps):
            start = (index + 1) * STEP
            if drive[name] != level:
                points.append(f"{start:.6g} {level * vdd:.6g}")
                level = drive[name]
                points.append(f"{start + EDGE:.6g} {level * vdd:.6g}")
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    stop = (len(steps) + 1) * STEP
    lines.append(f".tran 5p {stop:.6g} 0 5p")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(table, steps, outputs, vdd=VDD):
    """Mismatches between the read-back nodes and the walk, one line each."""
    time = table.get("time")
    if time is None:
        raise WalkError("table has no time column")
    columns = {}
    for name in outputs:
        column = table.get(f"v({name})", table.get(name))
        if column is None:
            raise WalkError(f"table has no column for {name}")
        columns[name] = column
    if time[-1] < (len(steps) + 1) * STEP - STEP / 2:
        raise WalkError(f"table ends at {time[-1]:.3g} s, before the last step")

    misses = []
    for index, (_, high) in enumerate(steps):
        when = (index + 1) * STEP + SAMPLE
        row = int(time.searchsorted(when, side="right")) - 1
        for name in outputs:
            seen = int(columns[name][row] > vdd / 2)
            want = int(name in high)
            if seen != want:
                misses.append(f"step {index} at {when * 1e9:.1f} ns: {name} "
                              f"reads {seen}, expected {want}")
    return misses


def run(build):
    build = Path(build).resolve()
    header = build / "cosim" / "dll_cosim_obj_dir" / "Vlng.h"
    library = build / "cosim" / "dll_cosim.so"
    if not library.is_file():
        raise WalkError(f"no co-simulation library {library}")

    expected_in, expected_out = pin_order(read_ports(header))
    deck_text = DECK.read_text()
    deck_models = [line for line in deck_text.splitlines() if line.startswith(".model")]
    if deck_models != MODELS.format(library="../cosim/dll_cosim.so").splitlines():
        raise WalkError("deck model cards differ from the bench model cards")
    deck_in, deck_out = deck_order(deck_text)
    if deck_in != expected_in:
        raise WalkError("deck input order differs from the header: "
                        f"{' '.join(deck_in)} against {' '.join(expected_in)}")
    if deck_out != expected_out:
        raise WalkError("deck output order differs from the header: "
                        f"{' '.join(deck_out)} against {' '.join(expected_out)}")

    folder = build / "walk"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset wr_singlescale\nset wr_vecnames\n")
    shutil.copy(DECK, folder / DECK.name)
    steps = schedule()
    (folder / "walk_stimulus.inc").write_text(stimulus(steps))

    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "walk.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "cannot open" in line.lower()
           or "failed to load" in line.lower()]
    if result.returncode != 0 or bad:
        raise WalkError(f"ngspice exit {result.returncode}: " + "; ".join(bad[:3]))

    misses = check(waves.read_table(folder / "walk.txt"), steps, expected_out)
    return steps, expected_in, expected_out, misses


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        steps, inputs, outputs, misses = run(argv[1])
    except (WalkError, waves.WaveError, subprocess.TimeoutExpired) as error:
        print(f"walk: FAIL: {error}", file=sys.stderr)
        return 1
    for line in misses:
        print(f"walk: MISMATCH {line}", file=sys.stderr)
    if misses:
        print(f"walk: FAIL, {len(misses)} mismatches in {len(steps)} steps", file=sys.stderr)
        return 1
    print(f"walk: pass, {len(steps)} steps over {len(inputs)} input and "
          f"{len(outputs)} output pins")
    print("walk: inputs  " + " ".join(inputs))
    print("walk: outputs " + " ".join(outputs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
