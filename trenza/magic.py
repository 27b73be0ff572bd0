import os
import shutil
import subprocess
import tempfile
from pathlib import Path


class MagicError(RuntimeError):
    pass


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"{path}: no sky130A setup for Magic")
    return path


def run(script, log_path=None, timeout=300):
    """Run a Magic Tcl script in batch and return its output."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    with tempfile.TemporaryDirectory(prefix="trenza-magic-") as folder:
        script_path = Path(folder) / "run.tcl"
        script_path.write_text(script + "\nquit -noprompt\n")
        try:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(script_path)],
                                  cwd=folder, capture_output=True, text=True, timeout=timeout,
                                  stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise MagicError(f"magic did not finish within {timeout} s") from None
    output = done.stdout + done.stderr
    if log_path:
        Path(log_path).parent.mkdir(parents=True, exist_ok=True)
        Path(log_path).write_text(output)
    if done.returncode != 0:
        raise MagicError(f"magic exited with {done.returncode}:\n{output[-2000:]}")
    return output


def write_gds(mag_path, gds_path, log_path=None):
    mag_path = Path(mag_path).resolve()
    gds_path = Path(gds_path).resolve()
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = gds_path.with_name(f".magic.{gds_path.name}")
    temporary.unlink(missing_ok=True)
    output = run("\n".join([
        f"path search [concat {{{mag_path.parent}}} [path search]]",
        f"load {mag_path.stem} -dereference",
        "select top cell",
        f"gds write {{{temporary}}}",
    ]), log_path)
    if "is not a valid" in output or "Couldn't" in output or not temporary.is_file():
        temporary.unlink(missing_ok=True)
        raise MagicError(f"{mag_path}: magic wrote no GDS:\n{output[-2000:]}")
    return temporary



def run_script(script_path, log_path=None, scratch=None):
    """Run a drawing script in Magic, failing on any Tcl error inside it, and return the text of the .mag it saved.

    The script saves into scratch (a temporary folder by default), never beside itself, so that the committed
    .mag is touched only when the drawing changes."""
    script_path = Path(script_path).resolve()
    if not script_path.is_file():
        raise MagicError(f"{script_path}: no such script")
    with tempfile.TemporaryDirectory(prefix="trenza-source-") as temporary:
        folder = Path(scratch).resolve() if scratch else Path(temporary)
        folder.mkdir(parents=True, exist_ok=True)
        drawn = folder / f"{script_path.stem}.mag"
        drawn.unlink(missing_ok=True)
        output = run("\n".join([
            f"namespace eval trz {{ variable output {{{folder}}} }}",
            f"if {{[catch {{source {{{script_path}}}}} message]}} {{",
            '    puts "TRENZA-SCRIPT-FAILED: $message"',
            '    puts $::errorInfo',
            "}",
        ]), log_path)
        if "TRENZA-SCRIPT-FAILED" in output:
            raise MagicError(f"{script_path}: {output.split('TRENZA-SCRIPT-FAILED:', 1)[1][:2000]}")
        if not drawn.is_file():
            raise MagicError(f"{script_path}: saved no {drawn.name} in {folder}")
        return drawn.read_text()
