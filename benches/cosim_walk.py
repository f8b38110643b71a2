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

from sim import cosim, memory, waves  # noqa: E402

DECK = HERE / "cosim_walk.cir"
VDD = 1.8
STEP = 1e-9
EDGE = 50e-12
SAMPLE = 0.8e-9


class WalkError(cosim.CosimError):
    pass


read_ports = cosim.read_ports
pin_order = cosim.pin_order
MODELS = cosim.MODELS

# test_index selects one bit of the outputs counted from fine_out bit 0, and
# from 128 up the outputs echo the inputs counted from pins_in bit 0
FLAT = (cosim.PORT_BITS["fine_out"] + cosim.PORT_BITS["ctrl_out"] + cosim.PORT_BITS["mon_out"]
        + cosim.PORT_BITS["apb_out"] + cosim.PORT_BITS["rdata_high_out"])
ECHOED = (cosim.PORT_BITS["pins_in"] + cosim.PORT_BITS["wdata_low_in"]
          + cosim.PORT_BITS["wdata_high_in"] + cosim.PORT_BITS["test_in"])
INPUTS = list(ECHOED)

ECHO_BASE = {"test_en": 1, "test_index7": 1}


# ------------------------------------------------------------------------------
# Pin order of the deck
# ------------------------------------------------------------------------------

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
# Schedule
# ------------------------------------------------------------------------------

def _bits(prefix, value, width):
    return {f"{prefix}{k}" for k in range(width) if value >> k & 1}


def logic_outputs(coarse, fine, coarse_pub, fine_pub, upd=0, tdc_en=0, line_en=0,
                  lock=0, underflow=0, overflow=0, loss=0, mode=0, fpc=22, prdata=0,
                  pslverr=0):
    """Output pins that are high for one state of dll_logic."""
    high = {f"c{k}" for k in range(coarse)} | {f"f{k}" for k in range(fine)}
    for name, value, width in (("coarse", coarse, 4), ("fine", fine, 5),
                               ("coarse_pub", coarse_pub, 4), ("fine_pub", fine_pub, 5),
                               ("mode", mode, 3), ("fpc", fpc, 5), ("prdata", prdata, 32)):
        high |= _bits(name, value, width)
    flags = {"upd": upd, "tdc_en": tdc_en, "line_en": line_en, "lock": lock,
             "underflow": underflow, "overflow": overflow, "loss": loss, "pslverr": pslverr,
             "pready": 1}
    return high | {name for name, value in flags.items() if value}


# Start-up with taps 0 to 2 set and early high, sampled low first by edge 10.
# The state after each rising edge of clk_ctrl counted from reset release.
SEQUENCE = [
    dict(coarse=9, fine=31, coarse_pub=9, fine_pub=31, upd=1, line_en=1),
    dict(coarse=9, fine=31, coarse_pub=9, fine_pub=31, upd=1, line_en=1),
    dict(coarse=9, fine=31, coarse_pub=9, fine_pub=31, upd=1, line_en=1),
    dict(coarse=9, fine=31, coarse_pub=9, fine_pub=31, tdc_en=1, line_en=1, mode=1),
    dict(coarse=9, fine=31, coarse_pub=9, fine_pub=31, tdc_en=1, line_en=1, mode=1),
    dict(coarse=9, fine=31, coarse_pub=9, fine_pub=31, tdc_en=1, line_en=1, mode=1),
    dict(coarse=2, fine=0, coarse_pub=2, fine_pub=0, upd=1, line_en=1, mode=2),
    dict(coarse=2, fine=0, coarse_pub=2, fine_pub=0, line_en=1, mode=2),
    dict(coarse=2, fine=4, coarse_pub=2, fine_pub=0, upd=1, line_en=1, mode=2),
    dict(coarse=2, fine=8, coarse_pub=2, fine_pub=4, upd=1, line_en=1, mode=2),
    dict(coarse=2, fine=7, coarse_pub=2, fine_pub=7, upd=1, line_en=1, mode=2),
]
EARLY_LOW_FROM = 11

# Bus cycles after the start-up, one pclk level a step: two edges release the
# bus reset, FPC is written with 5 and read back, and a read of an unmapped
# address ends in PSLVERR. The write is of one value, so FPC_ODD reads back 0
# and FPC_EVEN stands in for it once the word crosses, which no clk_ctrl edge
# of the walk reaches. Each entry gives the inputs that change and the
# read data and error that the step shows.
BUS = [
    (dict(pclk=1), 0, 0),
    (dict(pclk=0), 0, 0),
    (dict(pclk=1), 0, 0),
    (dict(pclk=0, psel=1, pwrite=1, paddr3=1, pwdata0=1, pwdata2=1), 0, 0),
    (dict(pclk=1), 0, 0),
    (dict(pclk=0, penable=1), 0, 0),
    (dict(pclk=1), 0, 0),
    (dict(pclk=0, psel=0, penable=0, pwrite=0, paddr3=0, pwdata0=0, pwdata2=0), 0, 0),
    (dict(pclk=0, psel=1, paddr3=1), 0, 0),
    (dict(pclk=1), 0, 0),
    (dict(pclk=0, penable=1), 5, 0),
    (dict(pclk=0, psel=0, penable=0), 0, 0),
    (dict(pclk=0, psel=1, **{f"paddr{k}": 1 for k in range(2, 6)}), 0, 0),
    (dict(pclk=1), 0, 0),
    (dict(pclk=0, penable=1), 0, 1),
    (dict(pclk=0, psel=0, penable=0, **{f"paddr{k}": 0 for k in range(6)}), 0, 0),
]


def schedule():
    """Input levels and expected output levels for every step of the walk."""
    steps = []

    # each output alone
    for bit, name in enumerate(FLAT):
        drive = {"test_en": 1}
        drive.update({f"test_index{k}": 1 for k in range(7) if bit >> k & 1})
        steps.append((drive, {name}))

    # each input echoed
    walked = [name for name in INPUTS if name not in ECHO_BASE]
    for name in [None] + walked:
        drive = dict(ECHO_BASE)
        if name:
            drive[name] = 1
        echo = {FLAT[bit] for bit, pin in enumerate(ECHOED) if drive.get(pin)}
        steps.append((drive, echo))

    # start-up through the co-simulated logic
    held = {"presetn": 1, "preset_high": 1, "q0": 1, "q1": 1, "q2": 1, "early": 1}
    reset = logic_outputs(**SEQUENCE[0])
    steps.append((dict(held), reset))
    steps.append((dict(held, rst_n=1), reset))
    # early moves with the falling edge, a step ahead of the rising edge that
    # samples it, as the detector moves it between two rising edges
    for edge, state in enumerate(SEQUENCE, start=1):
        drive = dict(held, rst_n=1, early=int(edge < EARLY_LOW_FROM))
        steps.append((dict(drive, clk_ctrl=1), logic_outputs(**state)))
        steps.append((dict(drive, early=int(edge + 1 < EARLY_LOW_FROM)), logic_outputs(**state)))

    # register writes and reads on pclk
    drive = dict(steps[-1][0])
    for change, prdata, pslverr in BUS:
        drive = dict(drive, **change)
        steps.append((drive, logic_outputs(**SEQUENCE[-1], prdata=prdata, pslverr=pslverr)))

    return [({name: drive.get(name, 0) for name in INPUTS}, high) for drive, high in steps]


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

    result = memory.run(["ngspice", "-b", DECK.name], cwd=folder,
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
    except (cosim.CosimError, waves.WaveError, subprocess.TimeoutExpired) as error:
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
