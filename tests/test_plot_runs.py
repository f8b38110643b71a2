# ------------------------------------------------------------------------------
# test_plot_runs.py : every plot names the run that made it
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import matplotlib.figure
import matplotlib.text
import pytest

from plots import plot_jitter, plot_lock, plot_model_lock, plot_tuning, runs
from tests import model_tables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = "* The cells of bench {bench}\n* dll_fine, extracted by Magic\n.subckt dll_fine in out\n"
SCHEMATIC = "* The cells of bench {bench}\n* dll_tdc\n.subckt dll_tdc in out\n"


@pytest.fixture
def checkout(tmp_path):
    folder = tmp_path / "checkout"
    folder.mkdir()
    (folder / "README.md").write_text("checkout\n")
    git = ["git", "-C", str(folder), "-c", "user.name=livqs", "-c", "user.email=livqs@localhost"]
    subprocess.run(git + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "README.md"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "start"], check=True)
    commit = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    return folder, commit


def run_folder(checkout, bench, corner="tt", netlist=EXTRACTED):
    folder = checkout / "build" / "signoff" / f"dll.sim.{bench}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(netlist.format(bench=bench))
    return folder


@pytest.fixture
def titles(monkeypatch):
    """Every text of each figure that a plot saves."""
    found = []
    save = matplotlib.figure.Figure.savefig

    def record(figure, *arguments, **options):
        found.append("\n".join(text.get_text() for text in figure.findobj(matplotlib.text.Text)))
        return save(figure, *arguments, **options)
    monkeypatch.setattr(matplotlib.figure.Figure, "savefig", record)
    return found


def cell_table(path, codes=range(10), fines=(0, 31)):
    rows = ["coarse,fine,rise_ps,fall_ps"]
    rows += [f"{coarse},{fine},{200 + 80 * coarse + 5 * fine},{205 + 80 * coarse + 5 * fine}"
             for coarse in codes for fine in fines]
    path.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Run names
# ------------------------------------------------------------------------------

def test_name_gives_folder_commit_and_kind(checkout):
    root, commit = checkout
    folder = run_folder(root, "cell")
    assert runs.name(folder, runs.netlist_kind(folder)) == (
        f"build/signoff/dll.sim.cell/spec/cell/tt at {commit}, schematic with the extracted dll_fine")


def test_schematic_run_and_changed_checkout(checkout):
    root, commit = checkout
    folder = run_folder(root, "tdc", netlist=SCHEMATIC)
    (root / "README.md").write_text("changed\n")
    assert runs.name(folder, runs.netlist_kind(folder)).endswith(f"{commit} with changes, schematic")


def test_run_without_netlist_fails(checkout):
    folder = run_folder(checkout[0], "cell")
    (folder / "cells.spice").unlink()
    with pytest.raises(runs.RunError, match="cells.spice"):
        runs.netlist_kind(folder)


def test_run_outside_a_checkout_fails(tmp_path):
    with pytest.raises(runs.RunError, match="checkout"):
        runs.commit_of(tmp_path)


def test_missing_run_fails(checkout):
    with pytest.raises(runs.RunError, match="no such run"):
        runs.name(checkout[0] / "build" / "nothing", "schematic")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def test_lock_plot_names_its_run(checkout, titles, tmp_path):
    root, commit = checkout
    folder = run_folder(root, "loop")
    for preset, start in (("low", 0), ("high", 9)):
        lines = ["time_ns,coarse,fine,phase_error_ps,lock"]
        lines += [f"{15 * n},{start},{n},{-100 + 10 * n},{int(n > 8)}" for n in range(12)]
        (folder / f"trace_{preset}.csv").write_text("\n".join(lines) + "\n")
    plot_lock.main(folder, tmp_path / "lock.png")
    assert f"run build/signoff/dll.sim.loop/spec/loop/tt at {commit}" in titles[0]
    assert "extracted dll_fine" in titles[0]


def test_model_lock_plot_names_the_fit_run(checkout, titles, tmp_path):
    root, commit = checkout
    folder = run_folder(root, "model")
    (folder / "fit").mkdir()
    model_tables.analog().to_json(folder / "fit" / "fit.json")
    plot_model_lock.main(folder / "fit" / "fit.json", tmp_path / "model.png")
    assert (f"run build/signoff/dll.sim.model/spec/model/tt at {commit}, model fitted on the "
            "schematic with the extracted dll_fine") in titles[0]


def test_model_lock_plot_names_a_table_file(checkout, titles, tmp_path):
    root, commit = checkout
    (root / "model").mkdir()
    model_tables.analog().to_json(root / "model" / "tt_table.json")
    plot_model_lock.main(root / "model" / "tt_table.json", tmp_path / "model.png")
    assert f"run model/tt_table.json at {commit}, model table" in titles[0]


def test_tuning_plot_draws_every_coarse_code_and_names_its_runs(checkout, titles, tmp_path):
    root, commit = checkout
    folders = []
    for corner in ("tt", "ss_hot"):
        folder = run_folder(root, "cell", corner)
        cell_table(folder / "cell_delays.csv", codes=reversed(range(10)))
        folders.append(folder)
    plot_tuning.main(tmp_path / "tuning.png", folders)
    for corner in ("tt", "ss_hot"):
        assert f"{corner}: run build/signoff/dll.sim.cell/spec/cell/{corner} at {commit}" in titles[0]
    assert "coarse codes 0 to 9" in titles[0]
    assert (tmp_path / "tuning.png").stat().st_size > 1000


@pytest.mark.parametrize("codes, fines", [(range(9), (0, 31)), (range(1, 10), (0, 31)),
                                          (range(10), (0, 30)), (range(11), (0, 31))])
def test_tuning_plot_without_every_code_fails(checkout, tmp_path, codes, fines):
    folder = run_folder(checkout[0], "cell")
    cell_table(folder / "cell_delays.csv", codes, fines)
    with pytest.raises(ValueError, match="coarse code"):
        plot_tuning.main(tmp_path / "tuning.png", [folder])


def test_tuning_plot_of_a_garbled_table_fails(checkout, tmp_path):
    folder = run_folder(checkout[0], "cell")
    cell_table(folder / "cell_delays.csv")
    text = (folder / "cell_delays.csv").read_text().replace("5,31,", "5,x,")
    (folder / "cell_delays.csv").write_text(text)
    with pytest.raises(ValueError, match="unread row"):
        plot_tuning.main(tmp_path / "tuning.png", [folder])


def test_jitter_plot_names_each_run(checkout, titles, tmp_path):
    root, commit = checkout
    sources = []
    for corner in ("tt", "ff_cold"):
        folder = run_folder(root, "jitter", corner)
        shutil.copy(CASES / "jitter_log_tt.txt", folder / "command.log")
        sources.append(f"{corner}={folder / 'command.log'}")
    plot_jitter.main(tmp_path / "jitter.png", "estimate", sources)
    for corner in ("tt", "ff_cold"):
        assert (f"{corner}: run build/signoff/dll.sim.jitter/spec/jitter/{corner} at {commit}, "
                "schematic with the extracted dll_fine") in titles[0]


def test_fine_layout_plot_names_its_layout(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    gds = ROOT / "build" / "layout" / "dll_fine.gds"
    assert python, "PYTHON_EXE (the Python with klayout) is not set"
    assert gds.is_file(), "no build/layout/dll_fine.gds: make layout first"
    result = subprocess.run([python, str(ROOT / "plots" / "plot_fine.py"), str(gds),
                             str(tmp_path / "fine.png")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert f"plot_fine: run build/layout/dll_fine.gds at {runs.commit_of(ROOT)}, drawn layout" \
        in result.stdout
    assert (tmp_path / "fine.png").stat().st_size > 1000
