# ------------------------------------------------------------------------------
# test_rooms.py : benches/ holds only what signoff and the Makefile run
# ------------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ("benches", "sim", "studies", "plots")
SCRIPT = re.compile(r"(?<![\w.-])benches/(\w+)\.py\b")


def named_scripts(root):
    """Stems of the benches/ scripts that a signoff bench command or a
    Makefile recipe names."""
    named = set()
    configs = sorted(root.glob("signoff/*.toml")) + sorted(root.glob("signoff/crossings/*.toml"))
    for path in configs:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for bench in config.get("bench", []):
            named |= set(SCRIPT.findall(bench.get("command", "")))
    for line in (root / "Makefile").read_text().splitlines():
        if line.startswith("\t"):
            named |= set(SCRIPT.findall(line))
    return named


def strays(root):
    scripts = {path.stem for path in (root / "benches").glob("*.py")} - {"__init__"}
    return sorted(scripts - named_scripts(root))


def write_tree(root, bench_lines, recipe):
    (root / "signoff").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "signoff" / "dll.toml").write_text(
        "".join(f'[[bench]]\nname = "{name}"\ncommand = "python3 benches/{name}.py"\n'
                for name in bench_lines))
    (root / "Makefile").write_text(f"walk:\n\t{recipe}\n# benches/comment.py\n")
    for name in bench_lines + ["walk", "stray", "comment"]:
        (root / "benches" / f"{name}.py").write_text("")


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def test_every_bench_script_is_run_by_signoff_or_the_makefile():
    assert strays(ROOT) == []


def test_every_bench_command_names_a_bench_script():
    for stem in named_scripts(ROOT):
        assert (ROOT / "benches" / f"{stem}.py").is_file(), stem


def test_rooms_are_packages():
    for room in FOLDERS:
        assert (ROOT / room / "__init__.py").is_file(), room


def test_no_bare_import_of_a_room_module():
    # A bare import would load a second copy of the module beside the
    # package's, so a patched constant would reach only one of them.
    modules = {path.stem for room in FOLDERS for path in (ROOT / room).glob("*.py")}
    modules -= {"__init__", "model"}
    bare = re.compile(rf"^\s*import ({'|'.join(sorted(modules))})\b(?!\.)", re.M)
    found = [(path.name, match.group(1)) for folder in FOLDERS + ("tests", "tb")
             for path in (ROOT / folder).glob("*.py") for match in bare.finditer(path.read_text())]
    assert found == []


# ------------------------------------------------------------------------------
# Reader of the rule
# ------------------------------------------------------------------------------

def test_stray_and_comment_are_found(tmp_path):
    write_tree(tmp_path, ["loop", "cell"], "$(PYTHON) benches/walk.py $(BUILD)")
    assert strays(tmp_path) == ["comment", "stray"]


def test_a_script_named_nowhere_is_found(tmp_path):
    write_tree(tmp_path, ["loop"], "$(PYTHON) sim/walk.py $(BUILD)")
    assert strays(tmp_path) == ["comment", "stray", "walk"]
