import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from trenza.cli import main, parser
from trenza.mag import read_mag

BIN = Path(sys.executable).parent
XNOR2 = ROOT / "src" / "hd" / "trz_dcvs_xnor2_1.mag"
README = (ROOT / "README.md").read_text()


def blocks(language=""):
    return re.findall(rf"(?ms)^```{language}\n(.*?)^```", README)


def run(arguments, cwd):
    environment = dict(os.environ, PATH=f"{BIN}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run(arguments, cwd=cwd, capture_output=True, text=True, env=environment,
                          stdin=subprocess.DEVNULL, timeout=600)


def project_copy(folder, names=("cells", "plans", "src", "templates")):
    for name in names:
        shutil.copytree(ROOT / name, folder / name)
    return folder


# THE BRIEF'S API
def test_api_line_of_the_readme(tmp_path):
    code = next(block for block in blocks("python") if "write_mag" in block)
    assert "read_mag(p).retarget(Template.load('t16'), fold=2).write_mag(q)" in code
    q = tmp_path / "trz16_dcvs_xnor2_2.mag"
    exec(code, {"p": XNOR2, "q": q})
    written = read_mag(q)
    assert written.name == "trz16_dcvs_xnor2_2"
    assert written.properties["LEFsite"] == "trz16"


# THE README'S COMMANDS
# Every line runs as written in a copy of the project, characterisation and the check of ao221 included, and no line
# writes under build/: the extractions and ngspice runs of check and views go to temporary folders.
@pytest.mark.slow
def test_command_lines_of_the_readme(tmp_path):
    lines = [line for block in blocks() for line in block.splitlines() if line.startswith("trenza ")]
    assert len(lines) >= 6
    assert "trenza check out/t16/trz16_dcvs_ao221_2 --corners tt,ss" in lines
    assert "trenza views out/t16 --lef --lib --verilog" in lines

    folder = project_copy(tmp_path / "project", ("cells", "plans", "src", "templates", "signoff"))
    for line in lines:
        done = run(line.split(), folder)
        assert done.returncode == 0, f"{line}\n{done.stdout}\n{done.stderr}"
        if line.startswith("trenza check"):
            assert done.stdout.rstrip().endswith("check: PASS"), done.stdout
    assert (folder / "out" / "t16" / "trz16_dcvs_ao221_2.mag").is_file()
    assert (folder / "out" / "gds" / "trz16_inv_4.gds").is_file()
    assert sorted(path.name for path in (folder / "out" / "t16").glob("*.lef")) == ["trz16.lef", "trz16_site.lef"]
    assert sorted(path.name for path in (folder / "out" / "t16").glob("*.lib")) == \
        ["trz16__ss_100C_1v60.lib", "trz16__tt_025C_1v80.lib"]
    assert sorted(path.name for path in (folder / "out" / "t16").glob("*.v")) == \
        ["trz16_dcvs_ao221_2.v", "trz16_inv_4.v"]
    assert not (folder / "build").exists()


# THE LIBRARY BUILD
def test_readme_retarget_never_reaches_the_library(tmp_path):
    folder = project_copy(tmp_path / "project", ("cells", "plans", "src", "templates", "trenza"))
    shutil.copy2(ROOT / "Makefile", folder)
    shutil.copy2(ROOT / "pyproject.toml", folder)
    installed = folder / "build" / "venv_installed"
    installed.parent.mkdir()
    installed.touch()
    settings = [f"VENV={installed}", f"PYTHON={sys.executable}"]
    target = "build/gds/trz16_dcvs_xnor2_2.gds"
    first = run(["make", target, *settings], folder)
    assert first.returncode == 0, first.stdout + first.stderr
    built = {path: path.read_bytes() for path in (folder / "build").rglob("*") if path.is_file()}

    example = next(line for block in blocks() for line in block.splitlines() if line.startswith("trenza retarget"))
    for line in (example, example.replace("ao221", "xnor2")):
        done = run(line.split(), folder)
        assert done.returncode == 0, done.stderr
    assert (folder / "out" / "t16" / "trz16_dcvs_xnor2_2.mag").is_file()
    second = run(["make", target, *settings], folder)
    assert second.returncode == 0
    assert "trenza" not in second.stdout, second.stdout
    assert {path: path.read_bytes() for path in (folder / "build").rglob("*") if path.is_file()} == built


def test_make_targets_of_the_readme():
    targets = sorted({line.split()[1] if len(line.split()) > 1 and not line.split()[1].startswith("#") else "all"
                      for block in blocks() for line in block.splitlines() if line.startswith("make")})
    assert {"all", "test", "layouts", "prove", "check-pins", "views", "models", "bench"} <= set(targets)

    # make -n still runs recipe lines that hold $(MAKE), so the rules are read from make's database instead.
    done = run(["make", "-pRrq", "-f", "Makefile", ":"], ROOT)
    rules = set(re.findall(r"(?m)^([\w./-]+):", done.stdout))
    assert not set(targets) - rules, done.stderr


# VIEWS
def test_views_write_into_their_folder(tmp_path):
    committed = {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in (ROOT / "lef").iterdir()}
    folder = tmp_path / "t16"
    assert main(["retarget", str(XNOR2), "--template", "t16", "--fold", "2", "-o", str(folder)]) == 0
    assert main(["views", str(folder), "--lef"]) == 0
    assert sorted(path.name for path in folder.glob("*.lef")) == ["trz16.lef", "trz16_site.lef"]
    assert "MACRO trz16_dcvs_xnor2_2" in (folder / "trz16.lef").read_text()
    assert {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in (ROOT / "lef").iterdir()} == committed

    elsewhere = tmp_path / "views"
    assert main(["views", str(folder), "--lef", "-o", str(elsewhere)]) == 0
    assert (elsewhere / "trz16.lef").read_text() == (folder / "trz16.lef").read_text()


@pytest.mark.slow
def test_views_characterise_the_layouts_of_their_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "cells"
    assert main(["draw", "trz16_inv_4", "--template", "t16", "-o", str(folder)]) == 0
    before = {path: path.stat().st_mtime_ns for path in (ROOT / "build").rglob("*") if path.is_file()}
    assert main(["views", str(folder), "--lib", "--scratch", str(tmp_path / "scratch"), "--work",
                 str(tmp_path / "work")]) == 0
    assert (tmp_path / "scratch" / "build" / "extracted" / "trz16_inv_4.spice").is_file()
    assert "trz16_inv_4" in (folder / "trz16__tt_025C_1v80.lib").read_text()
    assert {path: path.stat().st_mtime_ns for path in (ROOT / "build").rglob("*") if path.is_file()} == before


# MAKE
def test_second_make_redraws_nothing(tmp_path):
    folder = project_copy(tmp_path / "project", ("src", "templates", "trenza"))
    shutil.copy2(ROOT / "Makefile", folder)
    shutil.copy2(ROOT / "pyproject.toml", folder)
    installed = folder / "build" / "venv_installed"
    installed.parent.mkdir()
    installed.touch()
    settings = [f"VENV={installed}", f"PYTHON={sys.executable}"]
    drawn = {path: path.stat().st_mtime_ns for path in (folder / "src" / "hd").glob("*.mag")}

    first = run(["make", "build/lef/trz.lef", *settings], folder)
    assert first.returncode == 0, first.stdout + first.stderr
    assert first.stdout.count("trenza.cli source") == 4
    assert {path: path.stat().st_mtime_ns for path in drawn} == drawn
    second = run(["make", "build/lef/trz.lef", *settings], folder)
    assert second.returncode == 0
    assert "trenza.cli" not in second.stdout

    # A touched script is drawn again, and nothing below it changes with an unchanged drawing.
    (folder / "src" / "hd" / "trz.tcl").touch()
    third = run(["make", "build/lef/trz.lef", *settings], folder)
    assert third.returncode == 0
    assert third.stdout.count("trenza.cli source") == 4
    assert "trenza.cli views" not in third.stdout


# BAD INPUT
def retarget(tmp_path, source, *options, output=None):
    output = output or tmp_path / "out"
    return main(["retarget", str(source), "--template", "t16", *options, "-o", str(output)])


@pytest.mark.parametrize("content, message", [
    (b"\x00\x01\x02magic\x00tech", "a binary file, not Magic text"),
    (b"magic\ntech sky130A\n<< nd\xe9iff >>\n", "not UTF-8 text"),
])
def test_source_that_is_not_text(tmp_path, capsys, content, message):
    source = tmp_path / "trz_dcvs_bad_1.mag"
    source.write_bytes(content)
    assert retarget(tmp_path, source, "--fold", "2") == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_output_that_is_a_file(tmp_path, capsys):
    output = tmp_path / "out"
    output.write_text("kept\n")
    assert retarget(tmp_path, XNOR2, "--fold", "2", output=output) == 1
    assert "is a file, not an output folder" in capsys.readouterr().err
    assert output.read_text() == "kept\n"


@pytest.mark.parametrize("arguments, message", [
    (["retarget", "nothing/trz_dcvs_xnor2_1.mag", "--template", "t16", "-o", "out"], "no such .mag file"),
    (["views", "nothing", "--lef"], "no such folder"),
    (["views", str(XNOR2), "--lef"], "is a file, not a folder of cells"),
    (["gds", "nothing.mag", "--template", "t16", "-o", "x.gds"], "no such .mag file"),
    (["source", "nothing.tcl"], "no such Tcl script"),
])
def test_input_that_does_not_exist(tmp_path, capsys, monkeypatch, arguments, message):
    monkeypatch.chdir(tmp_path)
    assert main(arguments) == 1
    assert message in capsys.readouterr().err
    assert sorted(tmp_path.iterdir()) == []


@pytest.mark.parametrize("option, value", [("--drive", "0"), ("--drive", "-2"), ("--fold", "0"), ("--fold", "-1")])
def test_size_below_one(tmp_path, capsys, option, value):
    assert retarget(tmp_path, XNOR2, option, value) == 1
    assert f"{option} {value}: must be 1 or more" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# HELP AND VERSION
def test_every_option_has_help():
    top = parser()
    commands = next(action for action in top._actions if action.dest == "command").choices
    assert set(commands) == {"draw", "retarget", "gds", "source", "views", "check"}
    for name, command in commands.items():
        for action in command._actions:
            assert action.help, f"trenza {name} {action.dest} has no help"


def test_version(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--version"])
    assert stop.value.code == 0
    assert re.fullmatch(r"trenza \d+\.\d+\.\d+\n", capsys.readouterr().out)


# WRITTEN FILES
def test_written_files_take_the_usual_mode(tmp_path):
    previous = os.umask(0o022)
    try:
        assert retarget(tmp_path, XNOR2, "--fold", "2") == 0
        assert main(["views", str(tmp_path / "out"), "--lef"]) == 0
    finally:
        os.umask(previous)
    for name in ("trz16_dcvs_xnor2_2.mag", "trz16.lef", "trz16_site.lef"):
        assert stat.S_IMODE((tmp_path / "out" / name).stat().st_mode) == 0o644, name


def test_summary_of_what_was_written(tmp_path, capsys):
    assert retarget(tmp_path, XNOR2, "--fold", "2") == 0
    assert re.search(r"wrote \S+trz16_dcvs_xnor2_2\.mag: trz16_dcvs_xnor2_2, \d+ sites \(\d+\.\d\d x 5\.44 um, "
                     r"\d+\.\d\d um2\), 12 transistors, 6 pins", capsys.readouterr().out)


# PACKAGE
def test_templates_travel_with_the_package(tmp_path):
    built = tmp_path / "lib"
    done = subprocess.run([sys.executable, "-c", "from setuptools import setup; setup()", "-q", "build_py",
                           "--build-lib", str(built)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (built / "trenza" / "templates" / "t16.toml").is_file()
    loaded = subprocess.run([sys.executable, "-I", "-c", f"import sys; sys.path.insert(0, {str(built)!r}); "
                             "from trenza import Template; print(Template.load('t16').path)"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert loaded.returncode == 0, loaded.stderr
    assert Path(loaded.stdout.strip()) == built / "trenza" / "templates" / "t16.toml"


# PROGRESS
def test_retarget_reports_its_stages(tmp_path, capsys):
    assert retarget(tmp_path, XNOR2, "--fold", "2") == 0
    said = capsys.readouterr().err
    for stage in ("reading devices, nets and pairs", "ordering the trees of", "routing 6 nets, net order 1 of at most",
                  "routed Q_N, 6 of 6 nets", "drawing 12 sites"):
        assert stage in said, said
    assert all(re.match(r"\[\s*\d+\.\d s\] ", line) for line in said.splitlines())
