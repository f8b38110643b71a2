# ------------------------------------------------------------------------------
# cosim.py : co-simulated control logic in transistor decks
# ------------------------------------------------------------------------------
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "dll_cosim.so"
HEADER = ROOT / "build" / "cosim" / "dll_cosim_obj_dir" / "Vlng.h"
MAX_WIDTH = 31

# bus clock of the transistor decks
PCLK_PERIOD = 10e-9
PCLK_EDGE = 100e-12


class CosimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Wrapper ports, bit by bit from bit 0
# ------------------------------------------------------------------------------

PORT_BITS = {
    "pins_in": ([f"paddr{k}" for k in range(6)] + ["pwrite", "penable", "psel", "pclk",
                                                    "preset_high"]
                + [f"q{k}" for k in range(11)] + ["early", "rst_n", "clk_ctrl", "presetn"]),
    "wdata_low_in": [f"pwdata{k}" for k in range(16)],
    "wdata_high_in": [f"pwdata{k}" for k in range(16, 32)],
    "test_in": [f"test_index{k}" for k in range(8)] + ["test_en"],
    "fine_out": [f"f{k}" for k in range(31)],
    "ctrl_out": [f"c{k}" for k in range(9)] + ["upd", "tdc_en", "line_en", "lock"],
    "mon_out": ([f"fine_pub{k}" for k in range(5)] + [f"coarse_pub{k}" for k in range(4)]
                + [f"fine{k}" for k in range(5)] + [f"coarse{k}" for k in range(4)]
                + ["overflow", "underflow", "loss"] + [f"mode{k}" for k in range(3)]
                + [f"fpc{k}" for k in range(5)]),
    "apb_out": [f"prdata{k}" for k in range(16)] + ["pslverr", "pready"],
    "rdata_high_out": [f"prdata{k}" for k in range(16, 32)],
}

TEST_PINS = {"test_en"} | {f"test_index{k}" for k in range(8)}
BUS_PINS = (["psel", "penable", "pwrite"] + [f"paddr{k}" for k in range(6)]
            + [f"pwdata{k}" for k in range(32)])


# ------------------------------------------------------------------------------
# Pin order from the Verilator header
# ------------------------------------------------------------------------------

PORT_LINE = re.compile(r"VL_(IN|OUT|INOUT)(\d*|W)\(&(\w+),(\d+),(\d+)(?:,\d+)?\);")


def read_ports(header):
    """Top-level ports in the order of Verilator's class header."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise CosimError(f"no Verilator header {header}: {error}") from error
    ports = []
    for line in text.splitlines():
        if not re.search(r"\bVL_(IN|OUT|INOUT)", line):
            continue
        found = PORT_LINE.search(line)
        if not found:
            raise CosimError(f"{header}: unparsed port line: {line.strip()}")
        kind, _, name, msb, lsb = found.groups()
        msb, lsb = int(msb), int(lsb)
        if lsb != 0 or msb < lsb:
            raise CosimError(f"{header}: port {name} is [{msb}:{lsb}], expected [n:0]")
        if msb + 1 > MAX_WIDTH:
            raise CosimError(f"{header}: port {name} is {msb + 1} bits, "
                             f"more than the shim's {MAX_WIDTH}")
        ports.append((kind.lower(), name, msb))
    if not ports:
        raise CosimError(f"{header}: no ports found")
    return ports


def pin_order(ports):
    """d_cosim input and output node names, each port from its top bit down."""
    order = {"in": [], "out": []}
    for kind, name, msb in ports:
        if kind == "inout":
            raise CosimError(f"port {name}: inout ports are not expected")
        if name not in PORT_BITS or len(PORT_BITS[name]) != msb + 1:
            raise CosimError(f"port {name}[{msb}:0] does not match the wrapper layout")
        order[kind] += [PORT_BITS[name][bit] for bit in range(msb, -1, -1)]
    return order["in"], order["out"]


# ------------------------------------------------------------------------------
# Models, bridges and instance
# ------------------------------------------------------------------------------

MODELS = """\
.model cosim_ctrl d_cosim simulation="{library}" delay=20p
.model bridge_in  adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p
"""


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
    analog node. outputs maps the output pins that the bench bridges to their
    analog nodes. The deck defines the parameter vdd."""
    pins_in, pins_out = pin_order(read_ports(header))
    missing = [pin for pin in pins_in if pin not in inputs and pin not in TEST_PINS]
    unknown = [pin for pin in list(inputs) + list(outputs)
               if pin not in pins_in + pins_out]
    if missing or unknown:
        raise CosimError("cosim_block: " + ", ".join(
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
# Bus stimulus
# ------------------------------------------------------------------------------

def bus_sources(vdd, writes=(), start=0.0, period=PCLK_PERIOD, edge=PCLK_EDGE):
    """PWL sources of the APB inputs for register writes.

    A write is (address, data), made one idle cycle after the one before or
    at `start`, or (address, data, time) to start at its own time. Each write
    takes a setup and an access cycle of pclk, with the inputs changed half a
    period before the rising edge that samples them, so every start must fall
    on a falling edge of pclk. Every line is low outside the writes."""
    levels = {pin: [] for pin in BUS_PINS}
    setup = start - 3 * period
    for index, write in enumerate(writes):
        address, data = write[:2]
        setup = write[2] if len(write) > 2 else setup + 3 * period
        if not 0 <= address < 64 or address % 4 or not 0 <= data < 1 << 32:
            raise CosimError(f"bus write {index}: address {address:#x}, data {data:#x}")
        if abs(setup / period - round(setup / period)) > 1e-6:
            raise CosimError(f"bus write {index} starts at {setup:.4e} s, "
                             "not on a falling edge of pclk")
        if levels["psel"] and setup < levels["psel"][-1][0] + period:
            raise CosimError(f"bus write {index} starts before the one ahead has ended")
        word = {"psel": 1, "pwrite": 1}
        word.update({f"paddr{k}": address >> k & 1 for k in range(6)})
        word.update({f"pwdata{k}": data >> k & 1 for k in range(32)})
        for pin in BUS_PINS:
            levels[pin].append((setup, word.get(pin, 0)))
        levels["penable"].append((setup + period, 1))
        for pin in BUS_PINS:
            levels[pin].append((setup + 2 * period, 0))

    lines = []
    for pin in BUS_PINS:
        points = ["0 0"]
        level = 0
        for when, value in levels[pin]:
            if value != level:
                points.append(f"{when:.6e} {level * vdd:.6g}")
                points.append(f"{when + edge:.6e} {value * vdd:.6g}")
                level = value
        lines.append(f"vbus_{pin} bus_{pin} 0 pwl({' '.join(points)})")
    return lines


def pclk_source(vdd, period=PCLK_PERIOD, edge=PCLK_EDGE, cycles=None):
    """Bus clock from a bench source through a kit buffer; first rise at
    period / 2, and low after `cycles` periods if given."""
    if cycles is None:
        source = (f"pulse(0 {vdd} {period / 2:.4e} {edge:.3e} {edge:.3e} "
                  f"{period / 2 - edge:.4e} {period:.4e})")
    else:
        if cycles < 1:
            raise CosimError(f"pclk for {cycles} cycles")
        points = ["0 0"]
        for cycle in range(int(cycles)):
            rise = period / 2 + cycle * period
            points += [f"{rise:.4e} 0", f"{rise + edge:.4e} {vdd}",
                       f"{rise + period / 2:.4e} {vdd}", f"{rise + period / 2 + edge:.4e} 0"]
        source = f"pwl({' '.join(points)})"
    return [f"vpclk pclk_source 0 {source}",
            "xbpclk pclk_source 0 0 vpwr vpwr pclk sky130_fd_sc_hd__buf_1"]


# ------------------------------------------------------------------------------
# Logic of the loop decks
# ------------------------------------------------------------------------------

# dll_core nodes of the logic's inputs and of the lines it drives
CORE_INPUTS = {"clk_ctrl": "clk", "rst_n": "rst_n", "early": "early",
               **{f"q{k}": f"q{k}" for k in range(11)}}
CORE_DRIVEN = {**{f"c{k}": f"d{k}" for k in range(9)},
               **{f"f{k}": f"d{k + 9}" for k in range(31)},
               "upd": "upd", "tdc_en": "tdc_en", "line_en": "line_en"}


def presetn_source(vdd, period=PCLK_PERIOD, edge=PCLK_EDGE):
    """APB reset, released a quarter of a pclk period after the start."""
    return [f"vpresetn presetn 0 pwl(0 0 {period / 4:.4e} 0 {period / 4 + edge:.4e} {vdd})"]


def first_write(period=PCLK_PERIOD):
    """Earliest start of a register write: the falling pclk edge after the
    two rising edges that release the register reset."""
    return 2 * period


def logic_block(vdd, preset_high, writes=(), write_start=None, library=LIBRARY, header=HEADER,
                pclk_period=PCLK_PERIOD, pclk_cycles=None):
    """Deck lines of dll_logic in d_cosim around dll_core.

    Every output pin is bridged onto a node logic_<pin> for the benches to
    read, and the code, upd, tdc_en and line_en lines reach dll_core through kit
    buffers. pclk runs from the start and presetn rises in its first period.
    `writes` are (address, data) register writes made from `write_start`,
    by default the first slot after the register reset. With `pclk_cycles`
    the bus clock stops after that many periods. The deck defines vdd and
    the supply vpwr."""
    if not Path(library).is_file():
        raise CosimError(f"missing {library}: run make cosim first")
    if write_start is None:
        write_start = first_write(pclk_period)
    if writes and write_start < first_write(pclk_period) - 1e-15:
        raise CosimError(f"register writes from {write_start:.3e} s start before the "
                         "register reset ends")
    _, pins_out = pin_order(read_ports(header))
    inputs = dict(CORE_INPUTS, preset_high="preset_high", pclk="pclk", presetn="presetn")
    inputs.update({pin: f"bus_{pin}" for pin in BUS_PINS})
    lines = ["* logic, co-simulated",
             f"vpreset preset_high 0 {vdd * int(bool(preset_high))}"]
    lines += presetn_source(vdd, pclk_period)
    lines += pclk_source(vdd, pclk_period, cycles=pclk_cycles)
    lines += bus_sources(vdd, writes, write_start, pclk_period)
    lines.append(cosim_block(library, header, inputs,
                             {pin: f"logic_{pin}" for pin in pins_out}).rstrip())
    lines.append("* logic output drivers into the analog top")
    for pin, node in CORE_DRIVEN.items():
        lines.append(f"xdrv_{pin} logic_{pin} 0 0 vpwr vpwr {node} sky130_fd_sc_hd__buf_1")
    return lines
