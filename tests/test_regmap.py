# ------------------------------------------------------------------------------
# test_regmap.py : register source, generated files, model and RTL
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from model import control
from sw import regmap

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dll_regs.sv"

# read data and write decode of dll_regs, by the source's field names
SV_FIELDS = {
    "reg_enable": "ENABLE", "reg_standby": "STANDBY",
    "reg_fpc_even": "FPC_EVEN", "reg_fpc_odd": "FPC_ODD",
    "reg_coarse": "LOAD_COARSE", "reg_fine": "LOAD_FINE", "reg_code_load": "CODE_LOAD",
    "status_lock": "LOCK", "status_loss": "LOSS", "status_underflow": "UNDERFLOW",
    "status_overflow": "OVERFLOW", "no_clock": "NO_CLOCK", "busy": "BUSY",
    "status_code_range": "CODE_RANGE",
    "status_mode": "MODE",
    "status_live[8:5]": "COARSE", "status_live[4:0]": "FINE",
    "status_pub[8:5]": "COARSE_PUB", "status_pub[4:0]": "FINE_PUB",
}

# fields that the bus reads back as 0 or writes through a command
WRITE_ONLY = {"RECALIBRATE"}
COMMANDS = {"RECALIBRATE": ("ADDR_COMMAND", 0), "LOSS": ("ADDR_STATUS", 1)}


# ------------------------------------------------------------------------------
# RTL reader
# ------------------------------------------------------------------------------

def _widths(text):
    widths = {}
    for high, low, names in re.findall(r"logic\s*\[(\d+):(\d+)\]\s*([\w\s,]+);", text):
        for name in re.split(r"[\s,]+", names.strip()):
            widths[name] = int(high) - int(low) + 1
    for names in re.findall(r"logic\s+(?!\[)([\w\s,]+);", text):
        for name in re.split(r"[\s,]+", names.strip()):
            widths.setdefault(name, 1)
    return widths


def _part_width(part, widths):
    constant = re.fullmatch(r"(\d+)'[db]\d+", part)
    if constant:
        return int(constant.group(1)), None
    select = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", part)
    if select:
        return int(select.group(2)) - int(select.group(3)) + 1, part
    name = re.match(r"\w+", part).group(0)
    if name not in widths:
        raise ValueError(f"no width for {part!r}")
    return widths[name], name


def sv_layout(text):
    """(address index, lowest bit, width) of every field of the read data
    and of the write decode of dll_regs."""
    indexes = {name: int(value, 16) for name, value in
               re.findall(r"localparam\s+logic\s*\[3:0\]\s*(ADDR_\w+)\s*=\s*4'h([0-9A-Fa-f]+)", text)}
    if not indexes:
        raise ValueError("no ADDR_ localparams")
    widths = _widths(text)

    read = {}
    for address, body in re.findall(r"(ADDR_\w+):\s*prdata\s*=\s*\{(.*?)\};", text, re.S):
        parts = [part.strip() for part in body.split(",")]
        low = sum(_part_width(part, widths)[0] for part in parts)
        for part in parts:
            width, name = _part_width(part, widths)
            low -= width
            if name is not None:
                if name not in SV_FIELDS:
                    raise ValueError(f"read data part {part!r} is not a known field")
                read[SV_FIELDS[name]] = (indexes[address], low, width)
        if low != 0:
            raise ValueError(f"read data of {address} does not add up")
    if not read:
        raise ValueError("no read data case")

    written = {}
    for address, body in re.findall(r"(ADDR_\w+):\s*begin(.*?)end", text, re.S):
        for name, high, low in re.findall(r"(\w+)\s*<=\s*pwdata\[(\d+)(?::(\d+))?\]", body):
            low = high if low == "" else low
            written[SV_FIELDS[name]] = (indexes[address], int(low), int(high) - int(low) + 1)
    for field, (address, bit) in COMMANDS.items():
        if re.search(rf"index\s*==\s*{address}\s*&&\s*pwdata\[{bit}\]", text):
            written[field] = (indexes[address], bit, 1)
    return indexes, read, written


def source_layout(registers):
    read, written = {}, {}
    for register in registers:
        for field in register.fields:
            where = (register.offset // 4, field.low, field.width)
            if field.name not in WRITE_ONLY:
                read[field.name] = where
            if register.access == "RW" or field.name in COMMANDS:
                written[field.name] = where
    return read, written


def mismatches(registers, text):
    indexes, read, written = sv_layout(text)
    expected_read, expected_written = source_layout(registers)
    problems = []
    for register in registers:
        index = indexes.get(f"ADDR_{register.name}")
        if index is None or index * 4 != register.offset:
            problems.append(f"{register.name} at index {index}, offset 0x{register.offset:02X}")
    problems += [f"read {name}: {read.get(name)} against {where}"
                 for name, where in expected_read.items() if read.get(name) != where]
    problems += [f"read {name} not in the source" for name in read if name not in expected_read]
    problems += [f"write {name}: {written.get(name)} against {where}"
                 for name, where in expected_written.items() if written.get(name) != where]
    problems += [f"write {name} not in the source" for name in written
                 if name not in expected_written]
    return problems


# ------------------------------------------------------------------------------
# Generated files are current
# ------------------------------------------------------------------------------

def test_generated_files_are_current(tmp_path):
    for path in regmap.write(tmp_path):
        relative = path.relative_to(tmp_path)
        committed = ROOT / relative
        assert committed.is_file(), f"{relative} is not committed"
        assert committed.read_text() == path.read_text(), \
            f"{relative} differs from its source: run python3 sw/regmap.py"


def test_generated_files_say_so():
    for path in (ROOT / regmap.HEADER, ROOT / regmap.TABLE):
        assert "Generated by python3 sw/regmap.py" in path.read_text().splitlines()[0]


def test_header_known_values():
    text = regmap.header(regmap.load())
    for line in ("LIVQS_FPC_OFFSET                         0x08u",
                 "LIVQS_FPC_RESET                          0x00001616u",
                 "LIVQS_FPC_FPC_ODD_MASK                   0x00001F00u",
                 "LIVQS_CODE_CODE_LOAD_SHIFT               15u",
                 "LIVQS_STATUS_MODE_MASK                   0x00000700u",
                 "LIVQS_STATUS_MODE_OFF                    7u",
                 "LIVQS_CTRL_RESET                         0x00000001u"):
        assert f"#define {line}" in text


def test_table_lists_every_field():
    registers = regmap.load()
    text = regmap.table(registers)
    assert text.count("   * - 0x") == sum(len(register.fields) for register in registers)
    assert "     - 12:8\n     - FPC_ODD\n     - 22" in text


# ------------------------------------------------------------------------------
# Garbled sources fail
# ------------------------------------------------------------------------------

GOOD = """
[[register]]
name = "CTRL"
offset = 0x00
access = "RW"
  [[register.field]]
  name = "ENABLE"
  bits = "0"
  reset = 1
  function = "on"
"""


@pytest.mark.parametrize("change, message", [
    (("bits = \"0\"", "bits = \"0:3\""), "outside"),
    (("reset = 1", "reset = 2"), "does not fit"),
    (("offset = 0x00", "offset = 0x02"), "not a word"),
    (("access = \"RW\"", "access = \"RX\""), "access"),
    (("function = \"on\"", ""), "lacks function"),
    (("name = \"ENABLE\"", "name = \"enable\""), "upper-case"),
])
def test_garbled_source_fails(tmp_path, change, message):
    path = tmp_path / "registers.toml"
    path.write_text(GOOD.replace(*change))
    with pytest.raises(regmap.RegmapError, match=message):
        regmap.load(path)


def test_overlap_and_repeats_fail(tmp_path):
    path = tmp_path / "registers.toml"
    second = GOOD.split("  [[register.field]]")[1].replace("ENABLE", "STANDBY")
    path.write_text(GOOD + "  [[register.field]]" + second)
    with pytest.raises(regmap.RegmapError, match="overlap"):
        regmap.load(path)
    path.write_text(GOOD + GOOD.replace("0x00", "0x04"))
    with pytest.raises(regmap.RegmapError, match="appears twice"):
        regmap.load(path)


def test_missing_or_broken_source_fails(tmp_path):
    with pytest.raises(regmap.RegmapError, match="no register source"):
        regmap.load(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[register]\n")
    with pytest.raises(regmap.RegmapError, match="not TOML"):
        regmap.load(tmp_path / "bad.toml")


def test_command_fails_on_garbled_source(tmp_path, capsys):
    (tmp_path / "bad.toml").write_text(GOOD.replace("reset = 1", "reset = 5"))
    assert regmap.main(["--out", str(tmp_path), "--source", str(tmp_path / "bad.toml")]) == 1
    assert "does not fit" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Model and RTL follow the source
# ------------------------------------------------------------------------------

def test_model_fields_and_addresses_follow_the_source():
    registers = regmap.load()
    assert control.FIELDS == regmap.fields(registers)
    offsets = regmap.addresses(registers)
    for name in ("CTRL", "COMMAND", "FPC", "CODE", "STATUS", "LIVE", "PUB"):
        assert getattr(control, name) == offsets[name], name
    assert set(control.READ_ONLY) == {r.offset for r in registers if r.access == "R"}
    assert control.REGISTER_RESET == {field.name.lower(): field.reset for register in registers
                                      for field in register.fields
                                      if field.name.lower() in control.REGISTER_RESET}
    modes = dict(next(field for register in registers for field in register.fields
                      if field.name == "MODE").values)
    for label, value in modes.items():
        assert getattr(control, f"MODE_{label}") == value, label


def test_rtl_follows_the_source():
    assert mismatches(regmap.load(), RTL.read_text()) == []


@pytest.mark.parametrize("old, new", [
    ("ADDR_LIVE:   prdata = {19'd0, status_live[4:0], 4'd0, status_live[8:5]}",
     "ADDR_LIVE:   prdata = {19'd0, status_live[8:5], 5'd0, status_live[4:0]}"),
    ("localparam logic [3:0] ADDR_PUB     = 4'h6", "localparam logic [3:0] ADDR_PUB     = 4'h7"),
    ("reg_fpc_odd  <= pwdata[12:8]", "reg_fpc_odd  <= pwdata[13:9]"),
    ("index == ADDR_STATUS && pwdata[1]", "index == ADDR_STATUS && pwdata[2]"),
    ("status_overflow, status_underflow", "status_underflow, status_overflow"),
])
def test_rtl_mismatch_fails(old, new):
    text = RTL.read_text()
    assert old in text
    assert mismatches(regmap.load(), text.replace(old, new))


def test_rtl_without_read_data_fails():
    text = re.sub(r"ADDR_\w+:\s*prdata\s*=", "X =", RTL.read_text())
    with pytest.raises(ValueError, match="no read data"):
        sv_layout(text)
