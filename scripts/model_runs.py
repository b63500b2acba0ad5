import re

from runs import ROOT, RunError, figures, quoted

CELLS = ["xco_core", "tank", "core_header", "lo_buffer", "lo_bias", "fine_tune", "lo_divider"]
BENCH = "python3 scripts/model_bench.py"


def config(folder, benches):
    """A configuration with the project's and the given command benches: {name: arguments}."""
    cells = "[" + ", ".join(f'"{c}"' for c in CELLS) + "]"
    lines = ['include = "signoff/gentle_tank.toml"']
    for name, arguments in benches.items():
        command = f"{BENCH} {arguments}".strip()
        lines += ["", "[[bench]]", f'name = "{name}"', f"command = {quoted(command)}",
                  f"cell = {cells}"]
    path = folder / "config.toml"
    path.write_text("\n".join(lines) + "\n")
    return path.relative_to(ROOT)


def run_folder(out, bench, corner):
    """The one run folder of a command bench at a corner."""
    root = ROOT / out / "spec" / bench
    params = re.compile(r"(_[a-z]+_-?[0-9.]+(?:e-?\d+)?)*")
    found = [f for f in sorted(root.glob(f"{corner}*")) if f.is_dir()
             and params.fullmatch(f.name[len(corner):])]
    if len(found) != 1:
        raise RunError(f"{len(found)} run folders of {bench} at {corner} under {root}")
    return found[0]


def printed(folder):
    """The `name = number` lines of a command bench's log."""
    path = folder / "command.log"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    return figures(folder, "command.log")
