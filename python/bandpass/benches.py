"""Channel benches through signoff sim"""

import math
import re
import subprocess
import threading
import time

CONFIG = "signoff/channel.toml"
PARALLEL_RUNS = 3
TT_VDD = 1.8
# the simulator's default gmin, which every deck takes as a parameter
PINNED = {"gmin": 1e-12}

RESULT = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+)(?P<params>(?: [A-Za-z_]\w*=\S+)*): (?P<rest>.*)$")
FIGURE = re.compile(r"([A-Za-z_]\w*)=([-+0-9.eE]+|nan|inf)")
FIGURES = re.compile(r"^[A-Za-z_]\w*=\S+?(?:, [A-Za-z_]\w*=\S+?)*$")

_slots = threading.BoundedSemaphore(PARALLEL_RUNS)


class BenchError(RuntimeError):
    """A bench run that failed or printed no usable figures."""


def parameter_text(value):
    """Return a parameter value as the --at option takes it."""
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def parse_results(text, bench):
    """Return [(corner, params, figures)] from the result lines that signoff sim printed for a bench."""
    results = []
    for line in text.splitlines():
        match = RESULT.match(line)
        if not match or match.group("bench") != bench:
            continue
        params = {}
        for item in match.group("params").split():
            name, _, value = item.partition("=")
            params[name] = float(value)
        rest = match.group("rest").strip()
        if not FIGURES.match(rest):
            raise BenchError(f"{bench}: run failed: {line.strip()}")
        figures = {name: float(value) for name, value in FIGURE.findall(rest)}
        results.append((match.group("corner"), params, figures))
    return results


def same_params(found, wanted):
    for name, value in wanted.items():
        if name not in found or not math.isclose(found[name], float(value), rel_tol=1e-6, abs_tol=1e-15):
            return False
    return True


def run(bench, corner, folder, points, figures, config=CONFIG, report=print):
    """Run a bench at one corner for each parameter set in points; return one figure dict a point.

    At most one parameter may differ between the points. A missed row ends signoff sim with
    status 1, which is not an error here, but a point without its figures is.
    """
    if not points:
        raise BenchError(f"{bench}: no points to run")

    # Pin gmin too, so that rows which set their own do not add points
    points = [{**PINNED, **point} for point in points]
    names = sorted(set().union(*points))
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    for name in names:
        values = []
        for point in points:
            if name not in point:
                raise BenchError(f"{bench}: parameter {name} is not set at every point")
            text = parameter_text(point[name])
            if text not in values:
                values.append(text)
        command += ["--at", f"{name}={','.join(values)}"]
    swept = [name for name in names if len({parameter_text(point[name]) for point in points}) > 1]
    if len(swept) > 1:
        raise BenchError(f"{bench}: more than one parameter swept ({', '.join(swept)})")

    # Hold one slot for each ngspice run, because other work shares the cores
    with _slots:
        start = time.monotonic()
        result = subprocess.run(command, capture_output=True, text=True)
        seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder.parent / f"{folder.name}.log").write_text(" ".join(command) + "\n" + log)
    if result.returncode not in (0, 1):
        raise BenchError(f"{bench} at {corner}: signoff sim exited with {result.returncode}:\n{log[-1500:]}")
    found = [entry for entry in parse_results(result.stdout, bench) if entry[0] == corner]

    # Match every point to its own result line
    measured = []
    for point in points:
        wanted = {name: parameter_text(value) for name, value in point.items()}
        matches = [figures_found for _, params, figures_found in found if same_params(params, wanted)]
        if len(matches) != 1:
            raise BenchError(f"{bench} at {corner}, {describe(point)}: {len(matches)} result lines, "
                             f"expected one; see {folder.parent / (folder.name + '.log')}")
        missing = [name for name in figures if name not in matches[0] or not math.isfinite(matches[0][name])]
        if missing:
            raise BenchError(f"{bench} at {corner}, {describe(point)}: no {', '.join(missing)}")
        measured.append({name: matches[0][name] for name in figures})
    report(f"  ({bench} at {corner}, {len(points)} point{'s' if len(points) > 1 else ''}, {seconds:.0f} s, {folder})")
    return measured


def describe(point):
    return " ".join(f"{name}={parameter_text(value)}" for name, value in sorted(point.items()))
