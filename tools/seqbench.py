import argparse
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"failures = (\d+)")


class BenchError(Exception):
    pass


def run_failures(name, text, returncode):
    """Failed checks of one run, and their descriptions, from its output."""
    if returncode != 0:
        raise BenchError(f"{name}: the simulation exited with code {returncode}")
    counts = []
    for line in text.splitlines():
        if line.startswith("failures"):
            match = FIGURE.fullmatch(line.strip())
            if match is None:
                raise BenchError(f"{name}: unreadable line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise BenchError(f"{name}: {len(counts)} failures lines, expected exactly one")
    descriptions = [line for line in text.splitlines() if line.startswith("FAIL")]
    if len(descriptions) != counts[0]:
        raise BenchError(f"{name}: {counts[0]} failures counted but {len(descriptions)} described")
    return counts[0], descriptions


def parse_runs(pairs):
    """[(held case, parameter file)] from NAME=FILE arguments."""
    runs = []
    for pair in pairs:
        name, separator, path = pair.partition("=")
        if not separator or not name or not path:
            raise BenchError(f"{pair!r}: expected HELD_CASE=PARAMETER_FILE")
        if not Path(path).is_file():
            raise BenchError(f"{name}: no parameter file {path}")
        runs.append((name, path))
    if not runs:
        raise BenchError("no run given")
    return runs


def simulate(image, name, params, vvp, timeout):
    command = [vvp, "-N", str(image), f"+model_params={params}", f"+held_case={name}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{name}: cannot start {vvp}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: the simulation ran past {timeout} s")
    return result.stdout + result.stderr, result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the sequencer bench once for each parameter file.")
    parser.add_argument("image", help="compiled bench (vvp image)")
    parser.add_argument("runs", nargs="*", help="HELD_CASE=PARAMETER_FILE")
    parser.add_argument("--vvp", default="vvp")
    parser.add_argument("--timeout", type=float, default=300.0)
    args = parser.parse_args(argv)

    try:
        image = Path(args.image)
        if not image.is_file():
            raise BenchError(f"no compiled bench {image}")
        total = 0
        for name, params in parse_runs(args.runs):
            text, returncode = simulate(image, name, params, args.vvp, args.timeout)
            image.with_name(f"{image.stem}_{name}.log").write_text(text)
            failures, descriptions = run_failures(name, text, returncode)
            for line in descriptions:
                print(f"{name}: {line}")
            total += failures
    except BenchError as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
