#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# behav_loop.py : behavioural loop runs of dll_ctrl under Icarus
# ------------------------------------------------------------------------------
"""Usage: behav_loop.py BUILD_DIR   (runs go to BUILD_DIR/behav)"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/behav_loop.sv", "rtl/dll_reset_sync.sv", "rtl/dll_tdc_encode.sv",
           "rtl/dll_ctrl.sv"]
FSTEP_PS = 4.5
LOCK_LIMIT = 64

# frequency in MHz, preset_high, frequency after a step in lock (0 for none),
# lock expected
CASES = [
    (533, 0, 0, True),
    (533, 1, 0, True),
    (400, 0, 0, True),
    (400, 1, 0, True),
    (533, 0, 493, True),
    (400, 0, 330, True),
    (330, 0, 400, True),
    (100, 0, 0, False),
]

FIELDS = ("freq_mhz", "step_mhz", "preset_high", "tdc_code", "lock_cycles", "lost",
          "relock_cycles", "drops", "coarse", "fine", "coarse_pub", "fine_pub",
          "line_pub_ps", "period_ps", "underflow", "overflow", "low_coarse", "low_fine",
          "high_coarse", "high_fine")


class LoopError(RuntimeError):
    pass


def parse(output):
    """The result line of one run as a dict of numbers."""
    lines = [line for line in output.splitlines() if line.startswith("behav: freq_mhz=")]
    if len(lines) != 1:
        raise LoopError(f"expected one result line, found {len(lines)}")
    result = {}
    for word in lines[0].split()[1:]:
        key, _, value = word.partition("=")
        try:
            result[key] = float(value)
        except ValueError as error:
            raise LoopError(f"unparsed field {word!r}") from error
    missing = [key for key in FIELDS if key not in result]
    if missing:
        raise LoopError("result line lacks " + ", ".join(missing))
    return result


def judge(result, lock_expected):
    """Reasons why a run failed, empty when it passed."""
    problems = []
    locked = 0 < result["lock_cycles"] <= LOCK_LIMIT
    if not lock_expected:
        if locked or result["lock_cycles"] > 0:
            problems.append("locked although the TDC is out of range")
        if not (result["underflow"] or result["overflow"]):
            problems.append("no range flag")
        return problems
    if not locked:
        problems.append(f"no lock within {LOCK_LIMIT} control cycles")
    if result["step_mhz"] and not (result["lost"] and 0 < result["relock_cycles"] <= LOCK_LIMIT):
        problems.append("LOCK did not fall and return after the frequency step")
    if result["drops"]:
        problems.append(f"LOCK fell {int(result['drops'])} times in the hold")
    if result["underflow"] or result["overflow"]:
        problems.append("range flag set")
    error = result["line_pub_ps"] - result["period_ps"]
    if not -4 * FSTEP_PS <= error <= 0.0:
        problems.append(f"published line {error:+.1f} ps from the period")
    if not result["step_mhz"] and abs(result["tdc_code"] - result["coarse"]) > 1:
        problems.append("TDC code more than one step from the final coarse code")
    return problems


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1]).resolve() / "behav"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "behav_loop.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "behav_loop", "-o", str(image)]
                              + [str(ROOT / name) for name in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        print("behav: FAIL, iverilog did not compile the loop", file=sys.stderr)
        return 1

    failures = 0
    print(f"{'MHz':>9} {'preset':>6} {'TDC':>4} {'lock cycles':>11} {'ref cycles':>10} "
          f"{'relock':>6} {'pub code':>8} {'line - T, ps':>12}  result")
    for freq, preset, step, lock_expected in CASES:
        run = subprocess.run(["vvp", "-n", str(image), f"+freq_mhz={freq}",
                              f"+preset_high={preset}", f"+step_mhz={step}"],
                             capture_output=True, text=True, timeout=600)
        try:
            if run.returncode != 0:
                raise LoopError(f"vvp exit {run.returncode}")
            result = parse(run.stdout)
            problems = judge(result, lock_expected)
        except LoopError as error:
            problems, result = [str(error)], None
        failures += bool(problems)
        verdict = "pass" if not problems else "FAIL: " + "; ".join(problems)
        label = f"{freq}>{step}" if step else str(freq)
        if result is None:
            print(f"{label:>9} {'high' if preset else 'low':>6}  {verdict}")
            continue
        cycles = int(result["lock_cycles"])
        relock = int(result["relock_cycles"])
        code = f"{int(result['coarse_pub'])}/{int(result['fine_pub'])}"
        print(f"{label:>9} {'high' if preset else 'low':>6} {int(result['tdc_code']):>4} "
              f"{cycles if cycles > 0 else 'none':>11} {8 * cycles if cycles > 0 else '-':>10} "
              f"{relock if relock > 0 else '-':>6} {code:>8} "
              f"{result['line_pub_ps'] - result['period_ps']:>12.1f}  {verdict}")
        (folder / f"behav_{freq}_{preset}_{step}.log").write_text(run.stdout)

    if failures:
        print(f"behav: FAIL, {failures} of {len(CASES)} cases", file=sys.stderr)
        return 1
    print(f"behav: pass, {len(CASES)} cases")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
