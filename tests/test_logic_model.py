# ------------------------------------------------------------------------------
# test_logic_model.py : dll_logic under Icarus against the cycle model
# ------------------------------------------------------------------------------
import random
import shutil
import subprocess
from pathlib import Path

import pytest

from model import control

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "logic_compare.sv"
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in
           ("dll_logic", "dll_regs", "dll_ctrl", "dll_reset_sync", "dll_tdc_encode")]
# pclk periods of the bench in half a control cycle and in one access
HALF_PCLK = 5
ACCESS_PCLK = 3

ADDRESSES = [control.CTRL, control.COMMAND, control.FPC, control.CODE, control.STATUS,
             control.LIVE, control.PUB]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("logic_compare")
    path = folder / "logic_compare.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "logic_compare", "-o", str(path),
                             str(BENCH)] + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


# ------------------------------------------------------------------------------
# Both sides of one run
# ------------------------------------------------------------------------------

def outputs(model):
    return "E " + " ".join(str(value) for value in (
        model.coarse, model.fine, model.coarse_pub, model.fine_pub, model.upd, model.tdc_en,
        model.line_en, model.lock, model.loss, model.underflow, model.overflow, model.mode,
        model.fpc_even, model.fpc_odd, model.c, model.f, 0))


def model_lines(steps, preset_high):
    """Expected listing. The watchdog counts the rising pclk edges of the
    bench: five from a rising clk_ctrl edge to the falling one, one per
    pclk period of an idle step, and three per bus access, of which a read
    sees the first two."""
    model = control.Control(preset_high)
    lines = []
    early = 0
    for kind, value, data in steps:
        if kind == "p":
            model.posedge(value, early)
        elif kind == "n":
            early = value
            model.idle(HALF_PCLK)
        elif kind == "i":
            model.idle(value)
            continue
        elif kind == "x":
            model.reset()
            continue
        elif kind == "w":
            model.idle(ACCESS_PCLK)
            lines.append(f"W {int(model.write_register(value, data))}")
            continue
        else:
            model.idle(ACCESS_PCLK - 1)
            data, error = model.read_register(value)
            model.idle(1)
            lines.append(f"R {data} {int(error)}")
            continue
        lines.append(outputs(model))
    return lines


def rtl_lines(image, folder, steps, preset_high):
    text = [f"s {int(preset_high)} 0"] + [f"{kind} {value} {data}" for kind, value, data in steps]
    (folder / "stimulus.txt").write_text("\n".join(text) + "\n")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return [line for line in result.stdout.splitlines() if line[:2] in ("E ", "W ", "R ")]


def first_difference(expected, seen):
    for index, (want, got) in enumerate(zip(expected, seen)):
        if want != got:
            return f"line {index}: model {want!r}, RTL {got!r}"
    if len(expected) != len(seen):
        return f"model gave {len(expected)} lines, RTL {len(seen)}"
    return None


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def random_steps(seed, cycles=400):
    """A loop around a target code, with register traffic between the edges."""
    rng = random.Random(seed)
    model = control.Control(seed % 2)
    taps = rng.choice([0b111, 0b11111, 0b1111111, 0, 0x7FF])
    target = rng.randint(20, 250)
    steps = []
    early = 0
    for cycle in range(cycles):
        q = taps if rng.random() < 0.95 else rng.getrandbits(11)
        steps.append(("p", q, 0))
        model.posedge(q, early)
        if rng.random() < 0.9:
            early = int(model.coarse * 22 + model.fine < target + rng.choice([0, 0, 1, -1]))
        else:
            early = rng.getrandbits(1)
        if 150 < cycle < 250:
            target += rng.choice([0, 0, 0, 1])
        steps.append(("n", early, 0))
        if rng.random() < 0.08:
            address = rng.choice(ADDRESSES + [control.CTRL, control.STATUS, 2, 0x3C])
            data = rng.getrandbits(32) & rng.choice([0xFFFFFFFF, 0x7, 0x3, 0x1, 0x1F1F])
            if address == control.CTRL and rng.random() < 0.7:
                data = (data & 2) | 1
            steps.append(("w", address, data))
            model.write_register(address, data)
        elif rng.random() < 0.1:
            steps.append(("r", rng.choice(ADDRESSES + [1, 0x1C]), 0))
        elif rng.random() < 0.01:
            steps.append(("i", 40, 0))
    return steps


def scripted_steps():
    """Lock, standby and relock, loss and its clear, a fault and a recalibrate."""
    steps = []

    def cycles(decisions, q=0b111):
        for early in decisions:
            steps.append(("p", q, 0))
            steps.append(("n", early, 0))

    cycles([1] * 8)
    cycles([1, 1, 0] + [1, 0] * 6)
    steps.append(("w", control.CTRL, 0b011))
    cycles([1, 0] * 4)
    steps.append(("r", control.STATUS, 0))
    steps.append(("w", control.CTRL, 0b001))
    cycles([1, 0] * 3)
    cycles([1] * 6)
    steps.append(("r", control.STATUS, 0))
    steps.append(("w", control.STATUS, 0b10))
    cycles([0, 1] * 3)
    steps.append(("r", control.STATUS, 0))
    steps.append(("w", control.COMMAND, 1))
    cycles([1] * 10, q=0)
    steps.append(("r", control.STATUS, 0))
    steps.append(("w", control.CODE, 0x9103))
    steps.append(("w", control.COMMAND, 1))
    cycles([1] * 12, q=0)
    steps.append(("r", control.LIVE, 0))
    steps.append(("i", 40, 0))
    steps.append(("r", control.STATUS, 0))
    cycles([0, 1] * 4)
    steps.append(("w", control.CTRL, 0))
    cycles([1] * 4)
    steps.append(("r", control.STATUS, 0))
    return steps


def start_in_lock_steps():
    """Start at a load code written in reset within a coarse step of the
    TDC code, rst_n alone in lock, a code two steps away with RECALIBRATE,
    then the code load cleared for a plain TDC pass."""
    steps = [("w", control.FPC, 9), ("w", control.CODE, 1 << 15 | 30 << 8 | 2)]

    def cycles(decisions, q=0b1111):
        for early in decisions:
            steps.append(("p", q, 0))
            steps.append(("n", early, 0))

    cycles([1] * 9 + [0, 1] * 4)
    steps.append(("r", control.STATUS, 0))
    steps.append(("x", 3, 0))
    cycles([1] * 7 + [0, 1] * 4)
    steps.append(("r", control.LIVE, 0))
    steps.append(("w", control.CODE, 1 << 15 | 7 << 8 | 5))
    steps.append(("w", control.COMMAND, 1))
    cycles([0] * 11 + [1, 0] * 3)
    steps.append(("r", control.STATUS, 0))
    steps.append(("w", control.CODE, 0))
    steps.append(("w", control.COMMAND, 1))
    cycles([1] * 12)
    steps.append(("r", control.PUB, 0))
    return steps


def single_fpc_steps(value=16):
    """FPC written as one value in reset with the start code 4/30, then
    carries up across the even and the odd boundary and back down."""
    steps = [("w", control.FPC, value), ("w", control.CODE, 1 << 15 | 30 << 8 | 4)]
    for early in [1] * 3 + [1, 0] * 4 + [1] * 19 + [0] * 34:
        steps.append(("p", 0b11111, 0))
        steps.append(("n", early, 0))
    steps.append(("r", control.FPC, 0))
    return steps


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_scripted_modes_match(image, tmp_path):
    steps = scripted_steps()
    expected = model_lines(steps, False)
    modes = {int(line.split()[12]) for line in expected if line.startswith("E ")}
    assert modes == set(range(8))
    assert first_difference(expected, rtl_lines(image, tmp_path, steps, False)) is None


def test_start_in_lock_matches(image, tmp_path):
    steps = start_in_lock_steps()
    expected = model_lines(steps, True)
    codes = [tuple(int(word) for word in line.split()[1:3]) for line in expected
             if line.startswith("E ")]
    modes = [int(line.split()[12]) for line in expected if line.startswith("E ")]
    assert codes[:14] == [(2, 30)] * 14 and modes[12] == control.MODE_SEARCH
    assert (3, 23) in codes and (5, 7) in codes and (3, 0) in codes
    assert {control.MODE_RECALIBRATE, control.MODE_CALIBRATE} <= set(modes)
    reads = [int(line.split()[1]) for line in expected if line.startswith("R ")]
    assert [reads[0] >> 6 & 1, reads[2] >> 6 & 1] == [0, 1]
    assert first_difference(expected, rtl_lines(image, tmp_path, steps, True)) is None


def test_single_fpc_value_carries_at_both_parities(image, tmp_path):
    steps = single_fpc_steps()
    expected = model_lines(steps, False)
    states = [line.split() for line in expected if line.startswith("E ")]
    codes = [(int(words[1]), int(words[2])) for words in states]
    moves = {(before, after) for before, after in zip(codes, codes[1:])
             if before[0] != after[0]}
    # The first carry is in lock and the decision after it keeps its sign,
    # so FPC_EVEN in use falls to 15; the register still reads as written.
    assert moves == {((4, 31), (5, 16)), ((5, 31), (6, 16)), ((6, 0), (5, 15)),
                     ((5, 0), (4, 14))}
    assert {(int(words[13]), int(words[14])) for words in states[-20:]} == {(15, 16)}
    assert expected[-1] == "R 16 0"
    assert first_difference(expected, rtl_lines(image, tmp_path, steps, False)) is None


@pytest.mark.parametrize("seed", range(8))
def test_random_runs_match(image, tmp_path, seed):
    steps = random_steps(seed)
    expected = model_lines(steps, seed % 2)
    assert first_difference(expected, rtl_lines(image, tmp_path, steps, seed % 2)) is None


def test_comparison_catches_a_one_unit_slip(image, tmp_path):
    steps = scripted_steps()
    expected = model_lines(steps, False)
    index = next(k for k, line in enumerate(expected) if line.startswith("E 2 4 "))
    slipped = list(expected)
    slipped[index] = slipped[index].replace("E 2 4 ", "E 2 5 ", 1)
    assert "line" in first_difference(slipped, rtl_lines(image, tmp_path, steps, False))


def test_short_rtl_listing_is_a_difference():
    assert first_difference(["E 1", "E 2"], ["E 1"]) == "model gave 2 lines, RTL 1"


def test_watchdog_sets_no_clock_and_masks_lock(image, tmp_path):
    # reads at the 18th and the 19th rising pclk edge after the last
    # rising clk_ctrl edge
    steps = [step for step in scripted_steps()[:2 * (8 + 15)]]
    for cycles in (control.NO_CLOCK_EDGES - 8, control.NO_CLOCK_EDGES - 7):
        steps += [("i", cycles, 0), ("r", control.STATUS, 0), ("p", 0b111, 0), ("n", 1, 0),
                  ("p", 0b111, 0), ("n", 0, 0), ("r", control.STATUS, 0)]
    expected = model_lines(steps, False)
    seen = rtl_lines(image, tmp_path, steps, False)
    assert first_difference(expected, seen) is None
    reads = [int(line.split()[1]) for line in seen if line.startswith("R ")]
    no_clock, lock = [(data >> 4 & 1) for data in reads], [data & 1 for data in reads]
    assert no_clock == [0, 0, 1, 0] and lock == [1, 1, 0, 1]
