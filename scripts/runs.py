import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "gentle_tank.toml"
JOBS = 5


class RunError(Exception):
    """A run that could not be set up or read."""


def revision():
    """Short hash of HEAD, and whether the work tree differs from it."""
    git = ["git", "-C", str(ROOT)]
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode:
        raise RunError("cannot read the git revision")
    status = subprocess.run(git + ["status", "--porcelain"], capture_output=True, text=True)
    text = f"revision {head.stdout.strip()}"
    if status.stdout.strip():
        text += ", with uncommitted changes in the work tree"
    return text


def drawn():
    """Whether the configuration simulates the extracted core."""
    with open(CONFIG, "rb") as fh:
        cells = tomllib.load(fh).get("cell", [])
    return any(c["name"] == "xco_core" and "layout" in c for c in cells)


def fresh(folder):
    folder = ROOT / folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def bench_entry(name):
    """The [[bench]] entry of the project's configuration."""
    with open(CONFIG, "rb") as fh:
        benches = tomllib.load(fh).get("bench", [])
    found = [b for b in benches if b["name"] == name]
    if len(found) != 1:
        raise RunError(f"{CONFIG.name} has {len(found)} benches named {name}")
    return found[0]


def lengthen(deck, out, stop):
    """Copy a deck with the stop time of its one tran line set to `stop`."""
    text = (ROOT / deck).read_text()
    pattern = re.compile(r"^(tran\s+\S+\s+)(\S+)(.*)$", re.M)
    if len(pattern.findall(text)) != 1:
        raise RunError(f"{deck} must hold exactly one tran line")
    (ROOT / out).write_text(pattern.sub(lambda m: m[1] + stop + m[3], text))


def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def signoff_sim(config, benches, out, corners, at=(), samples=0, jobs=JOBS, log=None):
    """Run signoff sim; return (command line, exit status, printed text)."""
    cmd = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners),
           "--out", str(out), "-j", str(jobs), "--samples", str(samples)]
    for item in at:
        cmd += ["--at", item]
    print("+ " + " ".join(cmd), flush=True)
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    text = (done.stdout + done.stderr).rstrip("\n")
    if log:
        (ROOT / log).write_text(text + "\n")
    return " ".join(cmd), done.returncode, text


def runs(out, bench, corners):
    """Run folders of a bench: (corner, params, seed, folder), in name order.

    params holds the .param lines that signoff writes ahead of the deck; seed
    is None for a run without mismatch.
    """
    found = []
    root = ROOT / out / "spec" / bench
    if not root.is_dir():
        return found
    for folder in sorted(root.iterdir()):
        names = [c for c in corners if folder.name.startswith(c + "_") or folder.name == c]
        if not names:
            continue
        deck = folder / "run.sp"
        if not deck.is_file():
            raise RunError(f"{deck} is missing")
        params, seed, mismatch = {}, None, False
        for line in deck.read_text().splitlines():
            m = re.fullmatch(r"\.param (\w+)=(\S+)", line.strip())
            if m and m[1] not in params:
                params[m[1]] = m[2]
            m = re.fullmatch(r"\.option seed=(\d+)", line.strip())
            if m:
                seed = int(m[1])
            if line.strip() == ".param MC_MM_SWITCH=1":
                mismatch = True
        found.append((max(names, key=len), params, seed if mismatch else None, folder))
    return found


def figures(folder, log="post.log"):
    """The `name = number` lines of a run's log."""
    path = Path(folder) / log
    if not path.is_file():
        return {}
    out = {}
    for line in path.read_text().splitlines():
        m = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line.strip())
        if m:
            out[m[1]] = float(m[2])
    return out


def number(params, name):
    try:
        return float(params[name])
    except (KeyError, ValueError):
        raise RunError(f"run has no numeric .param {name}") from None


def main(body):
    try:
        return body()
    except RunError as exc:
        print(f"{Path(sys.argv[0]).name}: error: {exc}", file=sys.stderr)
        return 1
