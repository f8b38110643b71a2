# ------------------------------------------------------------------------------
# logic_power.py : power of the synthesised logic in lock, from OpenSTA
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for path in (str(ROOT), str(ROOT / "tb")):
    if path not in sys.path:
        sys.path.insert(0, path)
from benches import synth  # noqa: E402
from sim import memory  # noqa: E402

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = ["sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in
           ("dll_reset_sync", "dll_tdc_encode", "dll_ctrl", "dll_regs", "dll_logic")]
DUMP = ROOT / "tb" / "logic_dump.sv"

# The specification names no bus clock. The power is taken with pclk at
# 100 MHz, a usual APB rate, and the bus idle in lock.
PCLK_HZ = 100e6

RATIO = 8
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", re.M)
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities", re.M)
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)", re.M)


class PowerError(RuntimeError):
    pass


def pdk_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PowerError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise PowerError(f"missing {path}")
    return path


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

def sta_script(liberty, netlist, vcd, clocks, top="dll_logic", scope="dll_logic", loads=None):
    """Power script: clocks maps a port to its period in ns (an empty name
    gives a virtual clock), loads an output port to its load in pF."""
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", f"link_design {top}"]
    for port, period in clocks.items():
        if port:
            lines.append(f"create_clock -name {port} -period {period:.6f} [get_ports {port}]")
        else:
            lines.append(f"create_clock -name virtual -period {period:.6f}")
    for port, load in (loads or {}).items():
        lines.append(f"set_load {load} [get_ports {port}]")
    lines += [f"read_vcd -scope {scope} {vcd}", "report_power -digits 6",
              "report_activity_annotation", "exit", ""]
    return "\n".join(lines)


def run_sta(folder, liberty, netlist, vcd, clocks, **options):
    """Runs OpenSTA on the script and returns its report."""
    if shutil.which("sta") is None:
        raise PowerError("OpenSTA (sta) is not installed")
    for path, what in ((liberty, "Liberty"), (netlist, "netlist"), (vcd, "VCD")):
        if not Path(path).is_file():
            raise PowerError(f"missing {what} {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "power.tcl"
    script.write_text(sta_script(Path(liberty).resolve(), Path(netlist).resolve(),
                                 Path(vcd).resolve(), clocks, **options))
    result = memory.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                        capture_output=True, text=True, timeout=600)
    report = result.stdout + result.stderr
    (folder / "power.log").write_text(report)
    if result.returncode != 0 or re.search(r"^Error", report, re.M):
        raise PowerError(f"sta exit {result.returncode}: " + report.strip()[-400:])
    return report


def parse_power(report):
    """Internal, switching, leakage and total power in mW from a report,
    which must have annotated every pin from the VCD."""
    total = TOTAL.search(report)
    annotated = ANNOTATED.search(report)
    unannotated = UNANNOTATED.search(report)
    if total is None:
        raise PowerError("the power report has no Total line")
    if annotated is None or unannotated is None:
        raise PowerError("the power report has no activity annotation")
    try:
        values = [float(value) * 1e3 for value in total.groups()]
    except ValueError:
        raise PowerError(f"unparsed Total line {total.group(0)!r}") from None
    if int(annotated.group(1)) == 0:
        raise PowerError("no pin activity came from the VCD")
    if int(unannotated.group(1)):
        raise PowerError(f"{unannotated.group(1)} pins have no activity from the VCD")
    internal, switching, leakage, whole = values
    if abs(internal + switching + leakage - whole) > 1e-3 * max(whole, 1e-6) + 1e-6:
        raise PowerError("the Total line does not add up")
    return {"internal_mw": internal, "switching_mw": switching, "leakage_mw": leakage,
            "total_mw": whole, "pins": int(annotated.group(1))}


# ------------------------------------------------------------------------------
# Activity of a simulated lock
# ------------------------------------------------------------------------------

def lock_activity(folder, netlist, analog_path, frequency, pclk_hz=PCLK_HZ):
    """Gate-level VCD of dll_logic in lock at `frequency` around an analog
    model, from the first rise of LOCK to the end of the hold."""
    import logic_run

    folder = Path(folder).resolve()
    vcd = folder / "lock.vcd"
    vcd.unlink(missing_ok=True)
    sources = [Path(netlist)] + [pdk_file(model) for model in CELL_MODELS] + [DUMP]
    simulator = logic_run.build(folder, sources, extra=["-s", "logic_dump"],
                                defines={"FUNCTIONAL": 1, "UNIT_DELAY": ""})
    records = logic_run.run(folder, simulator, ["power_lock"], analog_path,
                            {"LOGIC_FREQUENCY": f"{frequency:.6e}",
                             "LOGIC_PCLK_PS": str(int(round(1e12 / pclk_hz)))},
                            plusargs=[f"+vcd={vcd}"], dump=True)
    failures = [failure for record in records for failure in record["failures"]]
    if failures:
        raise PowerError("gate-level lock run: " + "; ".join(failures[:3]))
    if not vcd.is_file():
        raise PowerError("the gate-level lock run wrote no VCD")
    return vcd, records[0]


def logic_power(folder, analog_path, frequency=533e6, pclk_hz=PCLK_HZ, sources=SOURCES):
    """Power of dll_logic in lock (mW) and its parts, with the run's
    control clock and toggle rates."""
    folder = Path(folder).resolve()
    try:
        synth.run(folder / "synth", sources)
    except (synth.SynthError, subprocess.TimeoutExpired) as error:
        raise PowerError(f"synthesis failed: {error}") from None
    netlist = folder / "synth" / "dll_logic.v"
    vcd, record = lock_activity(folder / "activity", netlist, analog_path, frequency, pclk_hz)
    clocks = {"clk_ctrl": RATIO / frequency * 1e9, "pclk": 1e9 / pclk_hz}
    report = run_sta(folder / "sta", pdk_file(LIBERTY), netlist, vcd, clocks)
    values = parse_power(report)
    values.update({"control_mhz": frequency / RATIO / 1e6, "pclk_mhz": pclk_hz / 1e6,
                   "lock_edges": record.get("edges", 0)})
    return values
