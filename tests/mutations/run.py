import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LEFT_OUT = {".git", "build"}


def copy_tree(target):
    for entry in ROOT.iterdir():
        if entry.name in LEFT_OUT:
            continue
        if entry.is_dir():
            shutil.copytree(entry, target / entry.name, symlinks=True)
        else:
            shutil.copy2(entry, target / entry.name)


def run(mutation, workers):
    """Apply one mutation to a copy of the tree and run its tests there; True where a test fails."""
    with tempfile.TemporaryDirectory(prefix="trenza-mutation-") as folder:
        copy = Path(folder)
        copy_tree(copy)
        path = copy / mutation["file"]
        text = path.read_text()
        if text.count(mutation["old"]) != 1:
            raise SystemExit(f"{mutation['name']}: the text to change occurs {text.count(mutation['old'])} times "
                             f"in {mutation['file']}")
        path.write_text(text.replace(mutation["old"], mutation["new"]))
        done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "-n", str(workers),
                               *mutation.get("options", []), mutation["tests"]], cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                              capture_output=True, text=True)
        failed = [line[len("FAILED "):].split(" - ")[0] for line in done.stdout.splitlines()
                  if line.startswith("FAILED ")]
        # -x stops the workers at the first failure, which pytest-xdist reports with status 2
        if done.returncode and not failed:
            raise SystemExit(f"{mutation['name']}: pytest exit status {done.returncode}\n{done.stdout[-2000:]}")
        return bool(failed), failed[0] if failed else ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/mutations/run.py",
                                     description="apply each mutation to a copy of the tree and run its tests")
    parser.add_argument("--mutations", default=str(Path(__file__).with_name("audit.toml")))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("names", nargs="*")
    arguments = parser.parse_args(argv)
    mutations = tomllib.loads(Path(arguments.mutations).read_text())["mutation"]
    survived = 0
    print("| mutation | caught by |\n|---|---|")
    for mutation in mutations:
        if arguments.names and mutation["name"] not in arguments.names:
            continue
        caught, test = run(mutation, arguments.workers)
        survived += not caught
        print(f"| {mutation['name']} | {test if caught else 'survived'} |", flush=True)
    return 1 if survived else 0


if __name__ == "__main__":
    sys.exit(main())
