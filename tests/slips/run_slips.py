"""Apply each slip patch to its own copy of the tree and record which unit tests fail there."""
import argparse
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SLIPS = Path(__file__).resolve().parent
PYTHON = ROOT / "build" / "venv" / "bin" / "python"

# slips that no unit test on this tree catches, with the reason
LISTED_MISSES = {}


class SlipError(RuntimeError):
    pass


def tree_files():
    """Tracked and untracked files of the work tree, ignored ones left out."""
    result = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, check=True)
    names = [name for name in result.stdout.decode().split("\0") if name]
    if not names:
        raise SlipError("git lists no file in the tree")
    return names


def copy_tree(names, target):
    for name in names:
        source = ROOT / name
        if not source.exists():
            continue
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, destination)


def apply(patch, target):
    if not patch.read_text().startswith("Deliberate test bug"):
        raise SlipError(f"{patch.name} does not begin by saying that it is a deliberate test bug")
    # No fuzz, so that a patch whose context has moved fails instead of landing elsewhere.
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", str(patch)], cwd=target,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SlipError(f"{patch.name} does not apply:\n{result.stdout}{result.stderr}")


def failing_tests(target):
    """Unit tests that fail or error in the copy, as file::name."""
    report = target / "slip_report.xml"
    result = subprocess.run([str(PYTHON), "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--junitxml={report}",
                             "tests"], cwd=target, capture_output=True, text=True)
    # pytest exits 0 when every test passes and 1 when some fail; anything else means the run broke
    if result.returncode not in (0, 1) or not report.exists():
        raise SlipError(f"pytest exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    failed = []
    for case in ElementTree.parse(report).getroot().iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            module = case.get("classname", "").split(".")[-1]
            failed.append(f"{module}.py::{case.get('name')}")
    if (result.returncode == 1) != bool(failed):
        raise SlipError(f"pytest exited {result.returncode} but the report lists {len(failed)} failures")
    return failed


def run(patch):
    with tempfile.TemporaryDirectory(prefix="slip_") as folder:
        target = Path(folder)
        copy_tree(tree_files(), target)
        if patch is not None:
            apply(patch, target)
        return failing_tests(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="slips to run, all when none is given")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "slips.txt")
    args = parser.parse_args()

    patches = sorted(SLIPS.glob("*.patch"))
    if args.names:
        patches = [SLIPS / f"{name}.patch" for name in args.names]
    missing = [patch.name for patch in patches if not patch.exists()]
    if not patches or missing:
        raise SlipError(f"no slip patches to run {missing}")

    baseline = run(None)
    if baseline:
        raise SlipError(f"the unpatched tree fails {baseline}")

    lines = []
    trouble = []
    for patch in patches:
        name = patch.stem
        failed = run(patch)
        if failed:
            lines.append(f"{name}: caught by {', '.join(failed)}")
            if name in LISTED_MISSES:
                trouble.append(f"{name} is caught now, so it is no longer a listed miss")
        else:
            lines.append(f"{name}: listed miss" if name in LISTED_MISSES else f"{name}: not caught")
            if name not in LISTED_MISSES:
                trouble.append(f"{name} passes every unit test")
        print(lines[-1], flush=True)

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    for line in trouble:
        print(f"slips: {line}")
    return 1 if trouble else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SlipError, subprocess.CalledProcessError, OSError) as error:
        print(f"slips failed: {error}")
        sys.exit(1)
