# ------------------------------------------------------------------------------
# logic_run.py : builds and runs the cocotb cases under Icarus
# ------------------------------------------------------------------------------
import json
import os
import shutil
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
for path in (str(ROOT), str(TB)):
    if path not in sys.path:
        sys.path.insert(0, path)

TOP = "dll_logic"
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in
           ("dll_reset_sync", "dll_tdc_encode", "dll_ctrl", "dll_regs", "dll_logic")]
MODULE = "logic_cases"

CASES = ["lock_533_low", "lock_533_high", "lock_400_low", "lock_400_high", "high_preset_476",
         "start_in_lock", "code_load_15_31_533", "code_load_15_31_400", "code_load_0_0_533",
         "code_load_0_0_400", "code_load_3_31_533", "code_load_3_8_533",
         "drift_longer", "drift_shorter", "carry_parity", "carry_single", "step_533_493",
         "standby_relock", "recalibrate", "no_clock", "reset_in_lock", "reads_while_moving", "tdc_overflow_100",
         "tdc_underflow_1600", "bus_reset_recalibrate", "bus_reset_fpc", "enable_off_reset"]


class RunError(RuntimeError):
    pass


def runner():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RunError(f"cocotb is not installed: {error}") from error
    return get_runner("icarus")


def build(folder, sources=SOURCES, extra=(), defines=None):
    """Compiles dll_logic for cocotb into folder/build."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulator = runner()
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise RunError("missing sources: " + ", ".join(missing))
    try:
        simulator.build(sources=[str(source) for source in sources], hdl_toplevel=TOP,
                        build_dir=str(folder / "build"), timescale=("1ps", "1ps"),
                        build_args=list(extra), defines=dict(defines or {}), always=True,
                        log_file=str(folder / "build.log"))
    except (SystemExit, Exception) as error:
        log = folder / "build.log"
        tail = log.read_text(errors="replace")[-600:] if log.is_file() else ""
        raise RunError(f"Icarus build failed: {error} {tail}") from None
    return simulator


def run(folder, simulator, cases, analog_path, environment=None, plusargs=(), dump=False):
    """Runs cocotb cases; returns one record a case. A case that left no
    record (a crash, a time-out) gets one with its failure. With `dump`
    the simulator writes the VCD that the design asks for."""
    folder = Path(folder).resolve()
    results = folder / "results.jsonl"
    xml = folder / "results.xml"
    for path in (results, xml):
        path.unlink(missing_ok=True)
    env = {"LOGIC_ANALOG": str(Path(analog_path).resolve()), "LOGIC_RESULTS": str(results),
           "COCOTB_RANDOM_SEED": "1"}
    env.update(environment or {})
    # The runner passes -none to vvp unless it writes its own FST, and the
    # last format flag wins, so a VCD asks for -vcd after it.
    suffix = os.environ.get("SIM_CMD_SUFFIX")
    if dump:
        os.environ["SIM_CMD_SUFFIX"] = "-vcd"
    try:
        simulator.test(test_module=MODULE, hdl_toplevel=TOP, testcase=list(cases),
                       build_dir=str(folder / "build"), test_dir=str(folder),
                       extra_env=env, results_xml=str(xml), plusargs=list(plusargs),
                       log_file=str(folder / "cases.log"))
    except SystemExit:
        pass
    except Exception as error:
        raise RunError(f"cocotb run failed: {error}") from None
    finally:
        if suffix is None:
            os.environ.pop("SIM_CMD_SUFFIX", None)
        else:
            os.environ["SIM_CMD_SUFFIX"] = suffix
    records = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            records[entry["case"]] = entry
    verdicts = xml_verdicts(xml)
    for case in cases:
        name = case if case in records else next((key for key in records
                                                  if key.startswith(case)), None)
        if name is None:
            records[case] = {"case": case, "failures": ["the case left no result"],
                             "figures": {}}
        elif verdicts.get(case) is False and not records[name]["failures"]:
            records[name]["failures"].append("cocotb reports the case failed")
    return [records[key] for key in records]


def xml_verdicts(path):
    """Pass (True) or fail (False) of each test in a cocotb results file."""
    if not Path(path).is_file():
        return {}
    verdicts = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in case)
        verdicts[case.get("name")] = not failed
    return verdicts
